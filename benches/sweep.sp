* gain against control in each range, and the bottom of the total range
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

.param level=1
vctl csrc 0 dc 0.3
rctl csrc vctrl 100
vrange rsrc 0 dc {level*vdd}
rrange rsrc range 1k
.param spanlevel=0
vspan spansrc 0 dc {spanlevel*vdd}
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

.control
option num_threads=1
set appendwrite

* calibrated state, at full control in the high range
alter vctl dc=1.3
op
let drop_a = v(vdd) - v(xdut.xcal.ha)
let drop_b = v(vdd) - v(xdut.xcal.hb)
set drop_a = "$&drop_a"
set drop_b = "$&drop_b"
alterparam held_a = $drop_a
alterparam held_b = $drop_b
alterparam cal = 0
reset

foreach level 1 0
  alterparam level=$level
  reset
  foreach control 0 0.2 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3
    alter vctl dc=$control
    * The ac run keeps its own operating point as a plot, so no point is solved twice. The
    * ac plot is written first and destroyed, and the operating point behind it next. A
    * reset clears the option, so it is set before every run.
    option keepopinfo
    ac lin 1 5meg 5meg
    write sweep.raw v(voutp) v(voutn) v(inp) v(inn)
    destroy
    write sweep.raw v(vctrl) v(range) v(vdd)
    destroy
  end
end

* low range with span at 1 at vctrl = 0.3 V
alterparam level=0
alterparam spanlevel=1
reset
alter vctl dc=0.3
option keepopinfo
ac lin 1 5meg 5meg
write sweep_span.raw v(voutp) v(voutn) v(inp) v(inn)
destroy
write sweep_span.raw v(vctrl) v(range) v(span) v(vdd)
.endc
.end
