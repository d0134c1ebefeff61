* residual after a calibration that starts with both hold nodes at vss, 40 mV planted, high range, full control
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
vrange rsrc 0 dc {vdd}
rrange rsrc range 1k
vspan spansrc 0 dc 0
rspan spansrc span 1k

* phases with the sequencer's timing at 20 MHz
.param e=1n
vshort shsrc 0 pwl(0 0 0.5u 0 {0.5u+e} {vdd} 13.5u {vdd} {13.5u+e} 0)
rshort shsrc short 1k
vsense sesrc 0 pwl(0 0 0.5u 0 {0.5u+e} {vdd} 13.5u {vdd} {13.5u+e} 0)
rsense sesrc sense_en 1k
vtrack trsrc 0 pwl(0 0 2.5u 0 {2.5u+e} {vdd} 12.5u {vdd} {12.5u+e} 0)
rtrack trsrc track 1k
vtrackn tnsrc 0 pwl(0 {vdd} 2.5u {vdd} {2.5u+e} 0 12.5u 0 {12.5u+e} {vdd})
rtrackn tnsrc track_n 1k

xdut inp inn vctrl range span enable short track track_n sense_en voutp voutn iref vdd 0 vga_top

* Left to leakage through a long power-down, the hold nodes can come back at vss, where each
* memory device carries about 100 uA. The run starts there.
.ic v(xdut.xcal.ha)=0 v(xdut.xcal.hb)=0
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

* planted offset, a current from voutp to voutn
iplant voutp voutn dc 0

.control
option num_threads=1
save voutp voutn xdut.xcal.ha xdut.xcal.hb

* current for 40 mV from the output's response at this corner
alter iplant dc = 10u
op
let response = (v(voutn) - v(voutp)) / 10u
let plant = 0.04 / response
alter iplant dc = $&plant

tran 2n 15u 0 20n
let offset = v(voutp) - v(voutn)
meas tran start_a find v(xdut.xcal.ha) at=0
meas tran start_b find v(xdut.xcal.hb) at=0
meas tran residual avg offset from=14.5u to=15u
let start_hold_mv = 1000 * max(start_a, start_b)
let residual_mv = 1000 * residual
echo "start_hold_mv = $&start_hold_mv"
echo "residual_mv = $&residual_mv"

* track time to within 0.1 mV of the offset at the end of track
meas tran tracked find offset at=12.45u
let error = abs(offset - tracked)
meas tran settled when error = 1e-4 fall = last
let track_settle_us = 1e6 * settled - 2.5
echo "track_settle_us = $&track_settle_us"
.endc
.end
