* bandwidth at full control, high range, 0.5 pF on each output, span at 0 and at 1
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg

* differential AC input from 100 Ohm per side
vinp sp 0 dc 0.9 ac 0.5
vinn sn 0 dc 0.9 ac -0.5
rinp sp inp 100
rinn sn inn 100

vctl csrc 0 dc 1.3
rctl csrc vctrl 100
vrange rsrc 0 dc {vdd}
rrange rsrc range 1k

* the span level is a parameter so that one reset takes it to 1
.param spanlevel=0
vspan spansrc 0 dc {spanlevel*vdd}
rspan spansrc span 1k

* calibration inputs at idle
vshort shsrc 0 dc 0
rshort shsrc short 1k
vtrack trsrc 0 dc 0
rtrack trsrc track 1k
vtrackn tnsrc 0 dc {vdd}
rtrackn tnsrc track_n 1k
vsense sesrc 0 dc 0
rsense sesrc sense_en 1k

xdut inp inn vctrl range span short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1

* span at 0: the AC plot alone in ac.raw, as the plots and the wells run read it; the
* first writes replace what a rerun in the same folder finds
op
write ac_span.raw v(span) v(vdd)
ac dec 40 100k 3g
write ac.raw v(voutp) v(voutn) v(inp) v(inn) v(xdut.v1) v(xdut.v2)

* span at 1
set appendwrite
alterparam spanlevel=1
reset
op
write ac_span.raw v(span) v(vdd)
ac dec 40 100k 3g
write ac_span.raw v(voutp) v(voutn) v(inp) v(inn) v(xdut.v1) v(xdut.v2)
.endc
.end
