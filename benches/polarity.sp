* sign of the gain at the low end of the control range, one sample
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

* differential AC input from 100 Ohm per side
vinp sp 0 dc 0.9 ac 0.5
vinn sn 0 dc 0.9 ac -0.5
rinp sp inp 100
rinn sn inn 100

vctl csrc 0 dc 0.3
rctl csrc vctrl 100
vrange rsrc 0 dc {vdd}
rrange rsrc range 1k
vspan spansrc 0 dc 0
rspan spansrc span 1k

* calibration inputs, on for the calibrated operating point and off for the small-signal runs
.param cal=1 held_a=0.7 held_b=0.7
vshort shsrc 0 dc {cal*vdd}
rshort shsrc short 1k
vtrack trsrc 0 dc {cal*vdd}
rtrack trsrc track 1k
vtrackn tnsrc 0 dc {(1-cal)*vdd}
rtrackn tnsrc track_n 1k
vsense sesrc 0 dc {cal*vdd}
rsense sesrc sense_en 1k

* held correction
* Each ac run solves its own operating point, in which the open track switches would leave
* the hold nodes wherever leakage puts them. A bench source behind 1 GOhm stands in for the
* charge on each hold capacitor, set to the drop from vdd that the calibrated operating point
* gives. It returns to vdd like the capacitor, so the hold nodes follow vdd in the ac runs.
vholda vdd holda dc {held_a}
rholda holda xdut.xcal.ha 1g
vholdb vdd holdb dc {held_b}
rholdb holdb xdut.xcal.hb 1g

xdut inp inn vctrl range span enable short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

* at 5 MHz the in-band phase is within 20 degrees of zero, so the real
* part of the gain carries its sign
.control
option num_threads=1

* calibrated state
op
let drop_a = v(vdd) - v(xdut.xcal.ha)
let drop_b = v(vdd) - v(xdut.xcal.hb)
set drop_a = "$&drop_a"
set drop_b = "$&drop_b"
alterparam held_a = $drop_a
alterparam held_b = $drop_b
alterparam cal = 0
reset

ac lin 1 5meg 5meg
let gain = (v(voutp) - v(voutn)) / (v(inp) - v(inn))
let positive = real(gain) gt 0
let gain_db = db(mag(gain))
echo "positive = $&positive"
echo "gain_db = $&gain_db"
alter vctl dc=0
ac lin 1 5meg 5meg
let gain = (v(voutp) - v(voutn)) / (v(inp) - v(inn))
let positive_at_zero = real(gain) gt 0
echo "positive_at_zero = $&positive_at_zero"
.endc
.end
