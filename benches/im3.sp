* two-tone intermodulation at 9.5 and 10.5 MHz, 400 mVpp differential output, full control, high range
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

* two equal tones from 100 Ohm per side, peak differential amplitude of each set below
.param amplitude=0.1
vinp1 sp1 0 dc 0.9 sin(0.9 {amplitude/2} 9.5meg) ac 0.5
vinp2 sp sp1 dc 0 sin(0 {amplitude/2} 10.5meg)
vinn1 sn1 0 dc 0.9 sin(0.9 {-amplitude/2} 9.5meg) ac -0.5
vinn2 sn sn1 dc 0 sin(0 {-amplitude/2} 10.5meg)
rinp sp inp 100
rinn sn inn 100

vctl csrc 0 dc 1.3
rctl csrc vctrl 100
vrange rsrc 0 dc {vdd}
rrange rsrc range 1k
vspan spansrc 0 dc 0
rspan spansrc span 1k

* calibration inputs
* The operating point is solved in the calibrated state, with the short, the sense amplifier and
* track on, and the phases are released as the sequencer releases them: track at the start, then
* the short and the sense amplifier 1 us later (20 periods at 20 MHz) once the switch charge has
* settled. The first guess of the input amplitude is taken with the phases idle (cal = 0).
.param cal=1
vshort shsrc 0 pwl(0 {cal*vdd} 1u {cal*vdd} 1.001u 0)
rshort shsrc short 1k
vtrack trsrc 0 pwl(0 {cal*vdd} 1n 0)
rtrack trsrc track 1k
vtrackn tnsrc 0 pwl(0 {(1-cal)*vdd} 1n {vdd})
rtrackn tnsrc track_n 1k
vsense sesrc 0 pwl(0 {cal*vdd} 1u {cal*vdd} 1.001u 0)
rsense sesrc sense_en 1k

xdut inp inn vctrl range span enable short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1

* first guess from the small-signal gain, 100 mV peak a tone out
alterparam cal = 0
reset
ac lin 1 10meg 10meg
let gain = mag(v(voutp) - v(voutn)) / mag(v(sp) - v(sn))
let first = 0.1 / gain
set amplitude = "$&first"
alterparam amplitude = $amplitude
alterparam cal = 1
reset

* One short run over one 2 us beat period rescales the input to the output's
* own envelope, so that compression does not leave it short of 400 mVpp.
tran 0.2n 5u 0 0.2n
let output = v(voutp) - v(voutn)
meas tran sizing_pp pp output from=3u to=5u
let second = $amplitude * 0.4 / sizing_pp
set amplitude = "$&second"
alterparam amplitude = $amplitude
reset

* 3 us to settle, then two beat periods
tran 0.2n 7u 0 0.2n
write im3.raw v(voutp) v(voutn) v(sp) v(sn)
.endc
.end
