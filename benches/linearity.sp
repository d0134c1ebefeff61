* DC transfer of the core at full control, V1 - V2 over +-0.25 V about vdd, and the
* transfer of the whole channel with span at 1 over +-1 V of input
.include ../circuits/vga_top.spice
.include ../circuits/vga_bias.spice
.include ../circuits/vga_ctrl.spice
.include ../circuits/vga_replica.spice
.include ../circuits/vga_out.spice
.include ../circuits/vga_cmfb.spice
.include ../circuits/vga_cal.spice
.include ../circuits/vga_att.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k
renable_wide vdd_wide enable_wide 1k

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
xbias iref enable nb nbias pbias en en_n vdd 0 vga_bias
xctrl vctrl v3 v4 vtop nbias pbias en en_n vdd 0 vga_ctrl
xreplica vtop nbias pbias en en_n vdd 0 vga_replica
xcore v1 v2 v3 v4 outa outb nb vdd 0 vga_core
xout outa outb voutp voutn mid cmc range en en_n vdd 0 vga_out
xcmfb mid cmc nbias en en_n vdd 0 vga_cmfb
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

* The coupling capacitors pass no DC, so the whole channel with span at 1 is driven by
* a 2 MHz sine of 1 V peak differential. The script takes the output's own fundamental
* phase as the input that the core saw, reads the output where that sine crosses the
* DC sweep's 51 levels on every rising and falling half of the last two periods, and
* fits the line through those points as for the DC transfer. The channel is unpowered
* (wide = 0) through the DC sweep, because gmin stepping restarts at every point of the
* sweep and took six times as long with the whole channel powered beside the core.
.param wide=0
vdd_wide vdd_wide 0 {wide*vdd}
iiref_wide vdd_wide iref_wide dc {wide*10u}
riref_wide vdd_wide iref_wide 10meg
vinp sp 0 dc 0.9 sin(0.9 0.5 2meg)
vinn sn 0 dc 0.9 sin(0.9 -0.5 2meg)
rinp sp inp 100
rinn sn inn 100
vctl_wide wcsrc 0 dc {wide*1.3}
rctl_wide wcsrc vctrl_wide 100
vrange_wide wrsrc 0 dc {wide*vdd}
rrange_wide wrsrc range_wide 1k
vspan spansrc 0 dc {wide*vdd}
rspan spansrc span 1k

* calibration inputs: the channel starts calibrated and the phases are released as the
* sequencer releases them, track at the start and the short and sense amplifier at 1 us
vshort shsrc 0 pwl(0 {wide*vdd} 1u {wide*vdd} 1.001u 0)
rshort shsrc short 1k
vtrack trsrc 0 pwl(0 {wide*vdd} 1n 0)
rtrack trsrc track 1k
vtrackn tnsrc 0 pwl(0 0 1n {wide*vdd})
rtrackn tnsrc track_n 1k
vsense sesrc 0 pwl(0 {wide*vdd} 1u {wide*vdd} 1.001u 0)
rsense sesrc sense_en 1k

xdut inp inn vctrl_wide range_wide span enable_wide short track track_n sense_en wide_p wide_n iref_wide vdd_wide 0 vga_top
cloadp_wide wide_p 0 0.5p
cloadn_wide wide_n 0 0.5p

.control
option num_threads=1
dc vdiff -0.125 0.125 0.005
write linearity.raw v(v1) v(v2) v(voutp) v(voutn)
alterparam wide=1
reset
tran 1n 7u 0 2n
write linearity_span.raw v(inp) v(inn) v(wide_p) v(wide_n) v(span)
.endc
.end
