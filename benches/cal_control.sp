* residual output offset over the control range after a calibration at vctrl = 0.8 V, high range
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

* input at rest
vinp sp 0 dc 0.9
vinn sn 0 dc 0.9
rinp sp inp 100
rinn sn inn 100

* calibration at 0.8 V, then 2 us at each control level
vctl csrc 0 pwl(0 0.8 15u 0.8 15.01u 0.3 17u 0.3 17.01u 0.55 19u 0.55 19.01u 0.8 21u 0.8
+ 21.01u 1.05 23u 1.05 23.01u 1.3 25u 1.3)
rctl csrc vctrl 100
vrange rsrc 0 dc {vdd}
rrange rsrc range 1k
vspan spansrc 0 dc 0
rspan spansrc span 1k

* phases with the sequencer's timing at 20 MHz
.param e=1n
vshort shsrc 0 pwl(0 0 1u 0 {1u+e} {vdd} 14u {vdd} {14u+e} 0)
rshort shsrc short 1k
vsense sesrc 0 pwl(0 0 1u 0 {1u+e} {vdd} 14u {vdd} {14u+e} 0)
rsense sesrc sense_en 1k
vtrack trsrc 0 pwl(0 0 3u 0 {3u+e} {vdd} 13u {vdd} {13u+e} 0)
rtrack trsrc track 1k
vtrackn tnsrc 0 pwl(0 {vdd} 3u {vdd} {3u+e} 0 13u 0 {13u+e} {vdd})
rtrackn tnsrc track_n 1k

xdut inp inn vctrl range span enable short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1
save voutp voutn
tran 2n 25u 0 20n
let offset = v(voutp) - v(voutn)
meas tran untrimmed avg offset from=0.7u to=0.9u
meas tran at_030 avg offset from=16.5u to=17u
meas tran at_055 avg offset from=18.5u to=19u
meas tran at_080 avg offset from=20.5u to=21u
meas tran at_105 avg offset from=22.5u to=23u
meas tran at_130 avg offset from=24.5u to=25u
let untrimmed_mv = 1000 * untrimmed
let residual_030_mv = 1000 * at_030
let residual_055_mv = 1000 * at_055
let residual_080_mv = 1000 * at_080
let residual_105_mv = 1000 * at_105
let residual_130_mv = 1000 * at_130
echo "untrimmed_mv = $&untrimmed_mv"
echo "residual_030_mv = $&residual_030_mv"
echo "residual_055_mv = $&residual_055_mv"
echo "residual_080_mv = $&residual_080_mv"
echo "residual_105_mv = $&residual_105_mv"
echo "residual_130_mv = $&residual_130_mv"
.endc
.end
