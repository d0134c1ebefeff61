* DC transfer of the core at full control, V1 - V2 over +-0.25 V about vdd
.include ../circuits/vga_bias.spice
.include ../circuits/vga_ctrl.spice
.include ../circuits/vga_replica.spice
.include ../circuits/vga_out.spice
.include ../circuits/vga_cmfb.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg

* core inputs driven in antiphase about vdd through 1 kOhm
vdiff dp vdd dc 0
ediff dn vdd dp vdd -1
rv1 dp v1 1k
rv2 dn v2 1k

vctl csrc 0 dc 1.3
rctl csrc vctrl 100
vrange rsrc 0 dc {vdd}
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
dc vdiff -0.125 0.125 0.005
write linearity.raw v(v1) v(v2) v(voutp) v(voutn)
.endc
.end
