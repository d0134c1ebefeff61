* range step at mid control
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg

* differential AC input from 100 Ohm per side
vinp sp 0 dc 0.9 ac 0.5
vinn sn 0 dc 0.9 ac -0.5
rinp sp inp 100
rinn sn inn 100

.param level=1
vctl csrc 0 dc 0.8
rctl csrc vctrl 100
vrange rsrc 0 dc {level*vdd}
rrange rsrc range 1k
vspan spansrc 0 dc 0
rspan spansrc span 1k

* calibration inputs at idle
vshort shsrc 0 dc 0
rshort shsrc short 1k
vtrack trsrc 0 dc 0
rtrack trsrc track 1k
vtrackn tnsrc 0 dc {vdd}
rtrackn tnsrc track_n 1k
vsense sesrc 0 dc 0
rsense sesrc sense_en 1k

xdut inp inn vctrl range span short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1
ac lin 1 5meg 5meg
let high = db(mag(v(voutp) - v(voutn)) / mag(v(inp) - v(inn)))
set high_db = "$&high"
alterparam level=0
reset
ac lin 1 5meg 5meg
let low = db(mag(v(voutp) - v(voutn)) / mag(v(inp) - v(inn)))
let step = $high_db - low
echo "step_db = $&step"
echo "high_db = $high_db"
echo "low_db = $&low"
.endc
.end
