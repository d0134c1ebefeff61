* supply rejection at full and mid control, high range, one mismatch sample
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 dc {vdd} ac 0
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

* differential AC input from 100 Ohm per side
vinp sp 0 dc 0.9 ac 0.5
vinn sn 0 dc 0.9 ac -0.5
rinp sp inp 100
rinn sn inn 100

* The range pin is pulled up to vdd itself, as a logic high from the same
* supply would be, so that it carries the ripple too.
vctl csrc 0 dc 1.3
rctl csrc vctrl 100
rrange vdd range 1k
rspan span 0 1k

* calibration inputs, on for the calibrated operating point and off for the ac runs, with
* track_n returned to vdd like the range pin
.param cal=1 held_a=0.7 held_b=0.7
vshort shsrc 0 dc {cal*vdd}
rshort shsrc short 1k
vtrack trsrc 0 dc {cal*vdd}
rtrack trsrc track 1k
vtrackn vdd tnsrc dc {cal*vdd}
rtrackn tnsrc track_n 1k
vsense sesrc 0 dc {cal*vdd}
rsense sesrc sense_en 1k

* held correction
* Each ac run solves its own operating point, in which the open track switches would leave
* the hold nodes wherever leakage puts them. A bench source behind 1 GOhm stands in for the
* charge on each hold capacitor, set to the drop from vdd that the calibrated operating point
* gives. It returns to vdd like the capacitor, so the hold nodes carry the supply ripple as
* they do on the chip.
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

* signal gain, then supply gain, at each control
foreach control 1.3 0.8
  alter vctl dc=$control
  op
  write psrr.raw v(vctrl) v(range) v(vdd)
  alter vdd ac=0
  alter vinp ac=0.5
  alter vinn ac=-0.5
  ac lin 10 1meg 10meg
  write psrr.raw v(voutp) v(voutn) v(inp) v(inn) v(vdd)
  alter vdd ac=1
  alter vinp ac=0
  alter vinn ac=0
  ac lin 10 1meg 10meg
  write psrr.raw v(voutp) v(voutn) v(inp) v(inn) v(vdd)
end
.endc
.end
