* slow control ramp through the whole channel, high range
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

* 5 MHz input, 100 mVpp differential from 100 Ohm per side
vinp sp 0 dc 0.9 sin(0.9 0.025 5meg)
vinn sn 0 dc 0.9 sin(0.9 -0.025 5meg)
rinp sp inp 100
rinn sn inn 100

* control held at 0.3 V, ramped from 2 to 20 us, held at 1.3 V
vctl csrc 0 pwl(0 0.3 2u 0.3 20u 1.3 22u 1.3)
rctl csrc vctrl 100
vrange rsrc 0 dc {vdd}
rrange rsrc range 1k
vspan spansrc 0 dc 0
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
tran 1n 22u 0 1n
write ramp.raw v(voutp) v(voutn)
.endc
.end
