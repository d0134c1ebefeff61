* offset calibration at full control, one mismatch sample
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

vctl csrc 0 dc 1.3
rctl csrc vctrl 100

* Phases with the sequencer's timing at 20 MHz: 2 us of settling after the short, 10 us of track
* and 1 us for the switch charge. The first calibration runs in the low range and is read in the
* high range; the second runs in the high range, as the sequencer forces it.
.param e=1n
vrange rsrc 0 pwl(0 {vdd} 0.95u {vdd} {0.95u+e} 0 14.5u 0 {14.5u+e} {vdd} 32.5u {vdd} {32.5u+e} 0)
rrange rsrc range 1k
vspan spansrc 0 dc 0
rspan spansrc span 1k
vshort shsrc 0 pwl(0 0 1u 0 {1u+e} {vdd} 14u {vdd} {14u+e} 0 17u 0 {17u+e} {vdd} 30u {vdd} {30u+e} 0)
rshort shsrc short 1k
vsense sesrc 0 pwl(0 0 1u 0 {1u+e} {vdd} 14u {vdd} {14u+e} 0 17u 0 {17u+e} {vdd} 30u {vdd} {30u+e} 0)
rsense sesrc sense_en 1k
vtrack trsrc 0 pwl(0 0 3u 0 {3u+e} {vdd} 13u {vdd} {13u+e} 0 19u 0 {19u+e} {vdd} 29u {vdd} {29u+e} 0)
rtrack trsrc track 1k
vtrackn tnsrc 0 pwl(0 {vdd} 3u {vdd} {3u+e} 0 13u 0 {13u+e} {vdd} 19u {vdd} {19u+e} 0 29u 0 {29u+e} {vdd})
rtrackn tnsrc track_n 1k

xdut inp inn vctrl range span enable short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1
save voutp voutn range track i(vdd) xdut.xcal.ha xdut.xcal.hb xdut.xcal.oa xdut.xcal.ob
tran 2n 34.5u 0 20n
let offset = v(voutp) - v(voutn)
meas tran untrimmed avg offset from=0.7u to=0.9u
meas tran low_cal_high avg offset from=16u to=16.5u
meas tran tracked avg offset from=28.7u to=28.9u
meas tran held avg offset from=29.7u to=29.9u
meas tran residual_high avg offset from=31.8u to=32.3u
meas tran residual_low avg offset from=34u to=34.5u
meas tran supply_idle avg i(vdd) from=0.7u to=0.9u
meas tran supply_sense avg i(vdd) from=28.7u to=28.9u
meas tran supply_rest avg i(vdd) from=31.8u to=32.3u
let untrimmed_mv = 1000 * untrimmed
let residual_high_mv = 1000 * residual_high
let residual_low_mv = 1000 * residual_low
let residual_low_cal_mv = 1000 * low_cal_high
let step_mv = 1000 * (held - tracked)
let pass = abs(residual_high_mv) le 2
echo "untrimmed_mv = $&untrimmed_mv"
echo "residual_high_mv = $&residual_high_mv"
echo "residual_low_mv = $&residual_low_mv"
echo "residual_low_cal_mv = $&residual_low_cal_mv"
echo "step_mv = $&step_mv"
echo "pass = $&pass"

* supply current before any calibration, while sensing, and at rest after the calibration
let idle_ua = -1e6 * supply_idle
let sense_ua = -1e6 * supply_sense
let rest_ua = -1e6 * supply_rest
echo "idle_ua = $&idle_ua"
echo "sense_ua = $&sense_ua"
echo "rest_ua = $&rest_ua"
write calibration.raw offset v(range) v(track) v(xdut.xcal.ha) v(xdut.xcal.hb) v(xdut.xcal.oa) v(xdut.xcal.ob)
.endc
.end
