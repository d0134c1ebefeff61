* wake from power-down with a 5 MHz tone at the input, high range, vctrl = 0.8 V
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg

* 5 MHz, 100 mVpp differential from 100 Ohm per side, running through power-down
vinp sp 0 dc 0.9 sin(0.9 0.025 5meg)
vinn sn 0 dc 0.9 sin(0.9 -0.025 5meg)
rinp sp inp 100
rinn sn inn 100

vctl csrc 0 dc 0.8
rctl csrc vctrl 100
vrange rsrc 0 dc {vdd}
rrange rsrc range 1k
vspan spansrc 0 dc 0
rspan spansrc span 1k

* The operating point is solved in power-down, and enable rises at 0.5 us.
venable ensrc 0 pwl(0 0 0.5u 0 0.501u {vdd})
renable ensrc enable 1k

* Through the wake count the sequencer holds track high with the short and the sense amplifier
* off, so both hold nodes sit at vdd and the memory devices are off.
vshort shsrc 0 dc 0
rshort shsrc short 1k
vtrack trsrc 0 dc {vdd}
rtrack trsrc track 1k
vtrackn tnsrc 0 dc 0
rtrackn tnsrc track_n 1k
vsense sesrc 0 dc 0
rsense sesrc sense_en 1k

xdut inp inn vctrl range span enable short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1
save voutp voutn xdut.xcal.ha xdut.xcal.hb xdut.v1 xdut.v3 xdut.v4 xdut.xctrl.ref
tran 2n 14u 0 10n
write wake.raw v(voutp) v(voutn) v(xdut.xcal.ha) v(xdut.xcal.hb) v(xdut.v1) v(xdut.v3) v(xdut.v4) v(xdut.xctrl.ref)
.endc
.end
