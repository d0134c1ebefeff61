* supply rejection at full and mid control, high range, one mismatch sample
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 dc {vdd} ac 0
iiref vdd iref dc 10u
riref vdd iref 10meg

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

* calibration inputs at idle, track_n pulled up to vdd like the range pin
rshort short 0 1k
rtrack track 0 1k
rtrackn vdd track_n 1k
rsense sense_en 0 1k

xdut inp inn vctrl range span short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1
set appendwrite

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
