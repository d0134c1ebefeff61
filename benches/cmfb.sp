* output common-mode loop gain in both ranges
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

* composite gates held at vdd as in the top level
xrp vdd v1 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrn vdd v2 0 sky130_fd_pr__res_high_po w=0.35 l=100

* mid control through a 100 Ohm source
vctl csrc 0 dc 0.8
rctl csrc vctrl 100

* range pin, high range first
vrange rsrc 0 dc {vdd}
rrange rsrc range 1k

* signal path
xbias iref enable nb nbias pbias en en_n vdd 0 vga_bias
xctrl vctrl v3 v4 vtop nbias pbias en en_n vdd 0 vga_ctrl
xrep vtop nbias pbias en en_n vdd 0 vga_replica
xcore v1 v2 v3 v4 outa outb nb vdd 0 vga_core
xout outa outb voutp voutn mid cmc range en en_n vdd 0 vga_out
xcmfb sense cmc nbias en en_n vdd 0 vga_cmfb
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

* Loop break for the measurement only, between the load midpoint and the error amplifier gate.
* The inductor closes the loop at DC and the capacitor injects the test signal in AC.
lbreak mid sense 1g
cbreak sense inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
save vdd mid sense voutp voutn

* high range
op
let vcm_error_mv = 1000 * ((v(voutp) + v(voutn)) / 2 - v(vdd) / 2)
print vcm_error_mv
ac dec 40 100 10g
let loop = -v(mid) / v(sense)
let loopdb = db(loop)
let loopph = cph(loop) * 180 / pi
meas ac unity_high when loopdb = 0 fall = 1
meas ac phase_high find loopph at = unity_high
let phase_margin_deg = 180 + phase_high
let unity_mhz = unity_high / 1e6
print phase_margin_deg
print unity_mhz

* Drop the high-range figures so that a failed measure below cannot print them again.
unlet phase_margin_deg unity_mhz vcm_error_mv

* low range
alter vrange dc = 0
op
let vcm_error_mv = 1000 * ((v(voutp) + v(voutn)) / 2 - v(vdd) / 2)
print vcm_error_mv
ac dec 40 100 10g
let loop = -v(mid) / v(sense)
let loopdb = db(loop)
let loopph = cph(loop) * 180 / pi
meas ac unity_low when loopdb = 0 fall = 1
meas ac phase_low find loopph at = unity_low
let phase_margin_deg = 180 + phase_low
let unity_mhz = unity_low / 1e6
print phase_margin_deg
print unity_mhz
.endc
.end
