* start-up after the supply ramp, with iref on time and late
.include ../circuits/vga_top.spice

* supply ramps in 1 us; iref follows it, or arrives at 5 us
.param late=0
vdd vdd 0 pwl(0 0 1u {vdd})
iiref vdd iref pwl(0 0 {1u + late*4u} 0 {1.1u + late*4u} 10u)
riref vdd iref 10meg
renable vdd enable 1k

vinp sp 0 dc 0
vinn sn 0 dc 0
rinp sp inp 100
rinn sn inn 100

vctl csrc 0 pwl(0 0 1u 0.8)
rctl csrc vctrl 100
vrange rsrc 0 pwl(0 0 1u {vdd})
rrange rsrc range 1k
vspan spansrc 0 dc 0
rspan spansrc span 1k

* calibration inputs at idle
* The supply starts from zero, so there is no calibrated operating point to start from. The
* phases stay where the sequencer holds them in reset and through its wake count: track high
* with the short and the sense amplifier off, so both memory devices are off.
vshort shsrc 0 dc 0
rshort shsrc short 1k
vtrack trsrc 0 pwl(0 0 1u {vdd})
rtrack trsrc track 1k
vtrackn tnsrc 0 dc 0
rtrackn tnsrc track_n 1k
vsense sesrc 0 dc 0
rsense sesrc sense_en 1k

xdut inp inn vctrl range span enable short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1
tran 5n 25u uic
write startup.raw v(voutp) v(voutn) v(xdut.v3) v(xdut.v4)

* bandgap tap within 1 % of its final value, from the arrival of iref
let final = v(xdut.xctrl.ref)[length(v(xdut.xctrl.ref)) - 1]
let band = abs(v(xdut.xctrl.ref) - final) gt 0.01 * final
let reference_settle_us = 1e6 * vecmax(time * band) - 1.1
let reference_mv = 1000 * final
echo "reference_settle_us = $&reference_settle_us"
echo "reference_mv = $&reference_mv"

alterparam late=1
reset
tran 5n 25u uic
write startup_late.raw v(voutp) v(voutn) v(xdut.v3) v(xdut.v4)
let final = v(xdut.xctrl.ref)[length(v(xdut.xctrl.ref)) - 1]
let band = abs(v(xdut.xctrl.ref) - final) gt 0.01 * final
let reference_settle_us = 1e6 * vecmax(time * band) - 5.1
let reference_mv = 1000 * final
echo "reference_settle_us = $&reference_settle_us"
echo "reference_mv = $&reference_mv"
.endc
.end
