* variable-gain IF amplifier, whole channel
.subckt vga_top inp inn vctrl range span enable short track track_n sense_en voutp voutn iref vdd vss

* input coupling
XCP inp v1 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, with 100 kOhm a high-pass corner near 0.8 MHz
XCN inn v2 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; matches XCP
XRP vdd v1 vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kOhm holds the composite gates at vdd
XRN vdd v2 vss sky130_fd_pr__res_high_po w=0.35 l=100 ; matches XRP

* wide input span
xatt v1 v2 span vdd vss vga_att

* bias and gain control
xbias iref enable nb nbias pbias en en_n vdd vss vga_bias
xctrl vctrl v3 v4 vtop nbias pbias en en_n vdd vss vga_ctrl
xreplica vtop nbias pbias en en_n vdd vss vga_replica

* multiplier core
xcore v1 v2 v3 v4 outa outb nb vdd vss vga_core

* output stage and common-mode loop
xout outa outb voutp voutn mid cmc range en en_n vdd vss vga_out
xcmfb mid cmc nbias en en_n vdd vss vga_cmfb

* offset calibration
xcal v1 v2 voutp voutn short track track_n sense_en nbias pbias en en_n vdd vss vga_cal
.ends vga_top
