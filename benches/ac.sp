* bandwidth at full control, high range, 0.5 pF on each output, span at 0 and at 1
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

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

* calibration inputs, on for the calibrated operating point and off for the ac run
.param cal=1 held_a=0.7 held_b=0.7
vshort shsrc 0 dc {cal*vdd}
rshort shsrc short 1k
vtrack trsrc 0 dc {cal*vdd}
rtrack trsrc track 1k
vtrackn tnsrc 0 dc {(1-cal)*vdd}
rtrackn tnsrc track_n 1k
vsense sesrc 0 dc {cal*vdd}
rsense sesrc sense_en 1k

* held correction
* The ac run solves its own operating point, in which the open track switches would leave
* the hold nodes wherever leakage puts them. A bench source behind 1 GOhm stands in for the
* charge on each hold capacitor, set to the drop from vdd that the calibrated operating point
* gives. It returns to vdd like the capacitor, so the hold nodes follow vdd in the ac run.
vholda vdd holda dc {held_a}
rholda holda xdut.xcal.ha 1g
vholdb vdd holdb dc {held_b}
rholdb holdb xdut.xcal.hb 1g

xdut inp inn vctrl range span enable short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1

* calibrated state
op
let drop_a = v(vdd) - v(xdut.xcal.ha)
let drop_b = v(vdd) - v(xdut.xcal.hb)
echo "hold_v = $&v(xdut.xcal.ha)"
echo "hold_v = $&v(xdut.xcal.hb)"
set drop_a = "$&drop_a"
set drop_b = "$&drop_b"
alterparam held_a = $drop_a
alterparam held_b = $drop_b
alterparam cal = 0
reset
op
echo "held_v = $&v(xdut.xcal.ha)"
echo "held_v = $&v(xdut.xcal.hb)"

* span at 0: the AC plot alone in ac.raw, as the plots and the wells run read it; the
* first writes replace what a rerun in the same folder finds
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
