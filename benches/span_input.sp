* input noise and pin capacitance with span at 0 and 1, full control, high range
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

* source, 100 Ohm per side: differential, or one pin driven with the other held
.param drivep=0.5 driven=-0.5
vinp sp 0 dc 0.9 ac {drivep}
vinn sn 0 dc 0.9 ac {driven}
rinp sp inp 100
rinn sn inn 100

vctl csrc 0 dc 1.3
rctl csrc vctrl 100
vrange rsrc 0 dc {vdd}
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

* vga_att alone, its v1 driven from an ideal source, for the switch itself
.param attdrive=0
vatt1 att1 0 dc {vdd} ac {attdrive}
vatt2 att2 0 dc {vdd}
xatt att1 att2 span vdd vdd vdd 0 vga_att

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
destroy all

foreach level 0 1
  alterparam spanlevel=$level
  alterparam drivep=0.5
  alterparam driven=-0.5
  alterparam attdrive=0
  reset
  op
  write span_input.raw v(span) v(vdd)
  ac lin 1 10meg 10meg
  write span_input.raw v(voutp) v(voutn) v(sp) v(sn)
  noise v(voutp,voutn) vinp lin 1 10meg 10meg 1
  setplot noise1
  write span_input.raw onoise_spectrum onoise_rinp onoise_rinn
  destroy all

  * each pin alone, the other pin's source held
  alterparam drivep=1
  alterparam driven=0
  reset
  ac lin 1 10meg 10meg
  write span_input.raw v(sp) v(inp)
  alterparam drivep=0
  alterparam driven=1
  reset
  ac lin 1 10meg 10meg
  write span_input.raw v(sn) v(inn)

  * the switch: capacitance at v1 at 10 MHz, resistance from the real part at 100 MHz
  alterparam driven=0
  alterparam attdrive=1
  reset
  ac lin 1 10meg 10meg
  write span_input.raw i(vatt1)
  ac lin 1 100meg 100meg
  write span_input.raw i(vatt1)
  destroy all
end
.endc
.end
