* control bandwidth, vctrl to V3 - V4 inside the channel, high range
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

* input held at rest
vinp sp 0 dc 0.9
vinn sn 0 dc 0.9
rinp sp inp 100
rinn sn inn 100

vctl csrc 0 dc 0.35 ac 1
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

* one plot at each control level, low end first
.control
option num_threads=1
set appendwrite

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

foreach control 0.35 0.8
  alter vctl dc=$control
  ac dec 40 1k 1g
  write control_bandwidth.raw v(vctrl) v(xdut.v3) v(xdut.v4)
end
.endc
.end
