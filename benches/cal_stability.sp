* track loop gain of the offset calibration, high range, full control
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg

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

* short, sense and track held on
vshort shsrc 0 dc {vdd}
rshort shsrc short 1k
vtrack trsrc 0 dc {vdd}
rtrack trsrc track 1k
vtrackn tnsrc 0 dc 0
rtrackn tnsrc track_n 1k
vsense sesrc 0 dc {vdd}
rsense sesrc sense_en 1k

xdut inp inn vctrl range span short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

* Differential voltage injection, measurement only. Each source sits across a gate resistor
* between a hold node and its memory gate, which draws no current, so the voltage ratio alone
* is the loop gain; the 0 V sources close the DC loop for the operating point.
vinja xdut.xcal.ga xdut.xcal.ha dc 0 ac 0.5
vinjb xdut.xcal.gb xdut.xcal.hb dc 0 ac -0.5

* The sense outputs' own common-mode loop breaks in the same way, across the resistors that
* lead oa and ob to its sense pairs, with a common-mode injection.
vcma xdut.xcal.ca xdut.xcal.oa dc 0 ac 0
vcmb xdut.xcal.cb xdut.xcal.ob dc 0 ac 0

.control
option num_threads=1
save xdut.xcal.ha xdut.xcal.hb xdut.xcal.ga xdut.xcal.gb xdut.xcal.oa xdut.xcal.ob xdut.xcal.ca xdut.xcal.cb
ac dec 40 10 1g
let loop = -(v(xdut.xcal.ha) - v(xdut.xcal.hb)) / (v(xdut.xcal.ga) - v(xdut.xcal.gb))
let loopdb = db(loop)
let loopph = cph(loop) * 180 / pi
meas ac unity when loopdb = 0 cross = 1
meas ac phase find loopph at = unity
meas ac dc_gain_db find loopdb at = 10
let phase_margin_deg = 180 + phase
let unity_khz = unity / 1e3
let time_constant_us = 1e6 / (2 * pi * unity)
print phase_margin_deg unity_khz time_constant_us dc_gain_db

* common-mode loop of the sense outputs
alter vinja ac = 0
alter vinjb ac = 0
alter vcma ac = 0.5
alter vcmb ac = 0.5
ac dec 40 10 1g
let cmloop = -(v(xdut.xcal.oa) + v(xdut.xcal.ob)) / (v(xdut.xcal.ca) + v(xdut.xcal.cb))
let cmdb = db(cmloop)
let cmph = cph(cmloop) * 180 / pi
meas ac cm_unity when cmdb = 0 cross = 1
meas ac cm_phase find cmph at = cm_unity
let cm_margin_deg = 180 + cm_phase
let cm_unity_khz = cm_unity / 1e3
print cm_margin_deg cm_unity_khz
.endc
.end
