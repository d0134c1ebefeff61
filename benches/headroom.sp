* saturation margins of the headroom lines, at full control and full input

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg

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
xbias iref nb nbias pbias vdd 0 vga_bias
xctrl vctrl v3 v4 vtop nbias pbias vdd 0 vga_ctrl
xreplica vtop nbias pbias vdd 0 vga_replica
xcore v1 v2 v3 v4 outa outb nb vdd 0 vga_core
xout outa outb voutp voutn mid cmc range vdd 0 vga_out
xcmfb mid cmc nbias vdd 0 vga_cmfb
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1
op
print @m.xcore.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xcore.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcore.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
.endc
.end
