* servo loop gain of the replica that sets vtop
.include ../circuits/vga_cell.spice
.include ../circuits/vga_core.spice
.include ../circuits/vga_ctrl.spice
.include ../circuits/vga_replica.spice
.include ../circuits/vga_bias.spice
.include ../circuits/vga_out.spice
.include ../circuits/vga_cmfb.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

* full control through a 100 Ohm source
vctl csrc 0 dc 1.3
rctl csrc vctrl 100

* blocks, core gates at vdd as in the top level
xbias iref enable nb nbias pbias en en_n vdd 0 vga_bias
xctrl vctrl v3 v4 vtop nbias pbias en en_n vdd 0 vga_ctrl
xrep vtop nbias pbias en en_n vdd 0 vga_replica
xcore vdd vdd v3 v4 outa outb nb vdd 0 vga_core

* output stage as the core's load, high range
xout outa outb voutp voutn mid cmc range en en_n vdd 0 vga_out
xcmfb mid cmc nbias en en_n vdd 0 vga_cmfb
vrange rsrc 0 dc {vdd}
rrange rsrc range 1k
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

* Middlebrook double injection, measurement only. The break sits across the replica's sense
* resistor (s to sg) ahead of a gate, so the 0 V source carries no DC current and closes the DC loop.
vinj xrep.sg xrep.s dc 0 ac 1
iinj 0 xrep.sg dc 0 ac 0

.control
set num_threads=1
save xrep.s xrep.sg i(vinj)

* voltage injection
ac dec 40 10 10g
let tv = -v(xrep.s) / v(xrep.sg)

* current injection
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 10g
let ix = i(vinj)
let ti = ix / (1 - ix)

* combined loop gain
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loopdb = db(loop)
let loopph = cph(loop) * 180 / pi
meas ac unity when loopdb = 0 cross = 1
meas ac phase find loopph at = unity
let phase_margin_deg = 180 + phase
let unity_mhz = unity / 1e6
print phase_margin_deg unity_mhz
.endc
.end
