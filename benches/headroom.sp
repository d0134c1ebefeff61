* margins of the headroom lines at full control and full input; gates nothing

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

* core inputs at the positive end of the linearity sweep
vdiff dp vdd dc 0.125
ediff dn vdd dp vdd -1
rv1 dp v1 1k
rv2 dn v2 1k

.param level=1
vctl csrc 0 dc 1.3
rctl csrc vctrl 100
vrange rsrc 0 dc {level*vdd}
rrange rsrc range 1k

* the channel without its input coupling
xbias iref enable nb nbias pbias en en_n vdd 0 vga_bias
xctrl vctrl v3 v4 vtop nbias pbias en en_n vdd 0 vga_ctrl
xreplica vtop nbias pbias en en_n vdd 0 vga_replica
xcore v1 v2 v3 v4 outa outb nb vdd 0 vga_core
xout outa outb voutp voutn mid cmc range en en_n vdd 0 vga_out
xcmfb mid cmc nbias en en_n vdd 0 vga_cmfb
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1
op

* MP1 drain: D must stay under Y + |Vtp| - 50 mV (cells 1 to 4)
let m1 = 1000 * (v(xcore.x1.y) + @m.xcore.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth] - 0.05 - v(outa))
let m2 = 1000 * (v(xcore.x2.y) + @m.xcore.x2.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth] - 0.05 - v(outb))
let m3 = 1000 * (v(xcore.x3.y) + @m.xcore.x3.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth] - 0.05 - v(outb))
let m4 = 1000 * (v(xcore.x4.y) + @m.xcore.x4.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth] - 0.05 - v(outa))
echo "mp1_drain_margin_mv = $&m1"
echo "mp1_drain_margin_mv = $&m2"
echo "mp1_drain_margin_mv = $&m3"
echo "mp1_drain_margin_mv = $&m4"

* IB sink: at least 75 mV across it
let s1 = 1000 * (v(xcore.x1.y) - 0.075)
let s2 = 1000 * (v(xcore.x2.y) - 0.075)
let s3 = 1000 * (v(xcore.x3.y) - 0.075)
let s4 = 1000 * (v(xcore.x4.y) - 0.075)
echo "sink_margin_mv = $&s1"
echo "sink_margin_mv = $&s2"
echo "sink_margin_mv = $&s3"
echo "sink_margin_mv = $&s4"

* servo pass device: vdd - vtop at least 0.15 V
let pass = 1000 * (v(vdd) - v(vtop) - 0.15)
echo "pass_margin_mv = $&pass"

* fold diode voltage at the peak cell current
let folda = 1000 * v(outa)
let foldb = 1000 * v(outb)
echo "fold_diode_mv = $&folda"
echo "fold_diode_mv = $&foldb"

* output fold: cascode and mirror above their saturation voltage
let ca = 1000 * (v(voutp) - v(xout.kouta) - @m.xout.xkoa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let cb = 1000 * (v(voutn) - v(xout.koutb) - @m.xout.xkob1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ma = 1000 * (v(xout.kouta) - @m.xout.xmsa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mb = 1000 * (v(xout.koutb) - @m.xout.xmsb1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ia = 1000 * (v(outa) - v(xout.kina) - @m.xout.xkia1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ib = 1000 * (v(outb) - v(xout.kinb) - @m.xout.xkib1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "fold_input_cascode_margin_mv = $&ia"
echo "fold_input_cascode_margin_mv = $&ib"
echo "fold_cascode_margin_mv = $&ca"
echo "fold_cascode_margin_mv = $&cb"
echo "fold_mirror_margin_mv = $&ma"
echo "fold_mirror_margin_mv = $&mb"

* cell current against the replica's target
* Taken with no input and vctrl = 0.3 V, where V3 and V4 nearly meet, so every cell sits at the
* replica's G - S. The fold diodes carry the four cells' D currents.
alter vdiff dc = 0
alter vctl dc = 0.3
op
let folda = @m.xout.xmda1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xout.xmda2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xout.xmda3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xout.xmda4.msky130_fd_pr__nfet_01v8_lvt[id]
let foldb = @m.xout.xmdb1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xout.xmdb2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xout.xmdb3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xout.xmdb4.msky130_fd_pr__nfet_01v8_lvt[id]
let cell = 1e6 * (folda + foldb) / 4
let target = 4e6 * (@m.xreplica.xmn1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xreplica.xmn1b.msky130_fd_pr__nfet_01v8_lvt[id])
let spread = 100 * (cell / target - 1)
echo "cell_current_ua = $&cell"
echo "replica_target_ua = $&target"
echo "cell_replica_pct = $&spread"

* range switch: overdrive at least 0.2 V in the low range
alterparam level=0
reset
op
let switch = 1000 * (v(xout.low) - v(mid) - @m.xout.xswp.msky130_fd_pr__nfet_01v8_lvt[vth] - 0.2)
echo "switch_margin_mv = $&switch"
.endc
.end
