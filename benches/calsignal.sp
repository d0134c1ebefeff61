* offset calibration with a full-scale 10 MHz tone at the input, against a quiet one, high range, full control
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

* 10 MHz tone, 0.5 Vpp differential from 100 Ohm per side, from the start to 13.4 us
* The second source of each pair starts at 13.4 us, a whole number of periods, and cancels the
* first. The tone stops while the short is still on, because a tone running when the short opens
* leaves a decaying step across the input's high-pass (about A / (2 pi f tau) at release), which
* read as 0.7 mV of residual at tt 1 us later.
.param tone=0.125
vinp sp1 0 dc 0.9 sin(0.9 {tone} 10meg)
vinpstop sp sp1 dc 0 sin(0 {-tone} 10meg 13.4u)
vinn sn1 0 dc 0.9 sin(0.9 {-tone} 10meg)
vinnstop sn sn1 dc 0 sin(0 {tone} 10meg 13.4u)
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

.control
option num_threads=1
save voutp voutn inp inn xdut.v1 xdut.v2

* quiet calibration
alterparam tone = 0
reset
tran 1n 15u 0 2n
let offset = v(voutp) - v(voutn)
meas tran quiet avg offset from=14.5u to=15u
let residual_quiet_mv = 1000 * quiet
echo "residual_quiet_mv = $&residual_quiet_mv"
set quiet_mv = "$&residual_quiet_mv"

* the same calibration with the tone present through settling, track and hold
alterparam tone = 0.125
reset
tran 1n 15u 0 2n
let offset = v(voutp) - v(voutn)
meas tran loud avg offset from=14.5u to=15u
let residual_tone_mv = 1000 * loud
let residual_shift_mv = residual_tone_mv - $quiet_mv
echo "residual_tone_mv = $&residual_tone_mv"
echo "residual_shift_mv = $&residual_shift_mv"

* share of the tone past the short, over the track phase
let gates = v(xdut.v1) - v(xdut.v2)
let pins = v(inp) - v(inn)
meas tran gates_pp pp gates from=3u to=12u
meas tran pins_pp pp pins from=3u to=12u
let short_share_pct = 100 * gates_pp / pins_pp
echo "short_share_pct = $&short_share_pct"
.endc
.end
