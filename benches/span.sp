* span step and settling after a span change, high range, mid control
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

* 5 MHz tone, 100 mVpp differential from 100 Ohm per side, off in the quiet run
.param tone=0
vinp sp 0 dc 0.9 sin(0.9 {tone} 5meg)
vinn sn 0 dc 0.9 sin(0.9 {-tone} 5meg)
rinp sp inp 100
rinn sn inn 100

vctl csrc 0 dc 0.8
rctl csrc vctrl 100
vrange rsrc 0 dc {vdd}
rrange rsrc range 1k

* span high from spanrise to spanfall, after the calibration phases are released at 1 us
.param spanrise=2u spanfall=7.8u
vspan spansrc 0 pulse(0 {vdd} {spanrise} 1n 1n {spanfall-spanrise-1n} 1)
rspan spansrc span 1k

* calibration inputs
* The operating point is solved in the calibrated state, with the short, the sense amplifier and
* track on, and the phases are released as the sequencer releases them: track at the start, then
* the short and the sense amplifier 1 us later (20 periods at 20 MHz) once the switch charge has
* settled.
vshort shsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rshort shsrc short 1k
vtrack trsrc 0 pwl(0 {vdd} 1n 0)
rtrack trsrc track 1k
vtrackn tnsrc 0 pwl(0 0 1n {vdd})
rtrackn tnsrc track_n 1k
vsense sesrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rsense sesrc sense_en 1k

xdut inp inn vctrl range span enable short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1

* quiet input: span up at 2 us and down at 7.8 us
tran 1n 13.6u 0 20n
write span.raw v(voutp) v(voutn) v(span)
set appendwrite

* tone: span 0 until 3.5 us, then 1
alterparam tone=0.025
alterparam spanrise=3.5u
alterparam spanfall=20u
reset
tran 1n 6.4u 0 2n
write span.raw v(voutp) v(voutn) v(span)
.endc
.end
