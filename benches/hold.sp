* drift of a held correction over 10 ms, after calibrating a planted 40 mV output offset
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
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

* planted offset, a current from voutp to voutn
iplant voutp voutn dc 0

.control
option num_threads=1
save voutp voutn

* current for 40 mV from the output's response at this corner
alter iplant dc = 10u
op
let response = (v(voutn) - v(voutp)) / 10u
let unit = 0.04 / response
set unit = "$&unit"

* The step may grow to 10 us, because nothing moves in hold but the leakage into the hold nodes.
* The residual at release agrees with the cal_range bench, held to 20 ns, within 25 uV.
* ngspice's gmin of 1 pS across every junction leaks the two hold nodes unequally, because they
* sit apart by the correction. It gave most of the drift in trial runs (0.82 mV at ss_cold, under
* 0.01 mV there with gmin at 1 fS), so the figure is a bound rather than the leakage alone.
alter iplant dc = $unit
tran 20n 10.02m 0 10u
let offset = v(voutp) - v(voutn)
meas tran untrimmed find offset at=0.45u
meas tran released find offset at=15u
meas tran early find offset at=1.015m
meas tran held find offset at=10.015m
let untrimmed_mv = 1000 * untrimmed
let residual_mv = 1000 * released
let drift_mv = 1000 * (held - released)
let drift_1ms_mv = 1000 * (early - released)
echo "untrimmed_mv = $&untrimmed_mv"
echo "residual_mv = $&residual_mv"
echo "drift_1ms_mv = $&drift_1ms_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
