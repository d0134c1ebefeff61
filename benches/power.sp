* supply power at full control in each range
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

* high range to 6 us, then low
vctl csrc 0 dc 1.3
rctl csrc vctrl 100
vrange rsrc 0 pulse({vdd} 0 6u 1n 1n 1 2)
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

* the idle current is taken from a transient, because a failed operating
* point would silently turn into one anyway
.control
option num_threads=1
tran 10n 12u
meas tran supply_high avg i(vdd) from=4u to=6u
meas tran supply_low avg i(vdd) from=10u to=12u
let supply = v(vdd)[0]
let high_mw = -1000 * supply_high * supply
let low_mw = -1000 * supply_low * supply
echo "power_mw = $&high_mw"
echo "power_mw = $&low_mw"
.endc
.end
