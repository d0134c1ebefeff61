* variable-gain IF amplifier, whole channel
.subckt vga_top inp inn vctrl range span enable short track track_n sense_en voutp voutn iref vdd vss

* input coupling
XCP inp v1 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, with 100 kOhm a high-pass corner near 0.8 MHz
XCN inn v2 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; matches XCP
XRP bias_top v1 vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kOhm holds the composite gates at vdd
XRN bias_top v2 vss sky130_fd_pr__res_high_po w=0.35 l=100 ; matches XRP

* bias resistor top
* In power-down the top falls to vss and takes V1 and V2 with it, so MN1 of every cell is off.
XST bias_top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1.2 kOhm at ss_cold, 1 % on the bias resistors, l=0.35 leaks femtoamperes at ff_hot where l=0.15 leaks 37 nA/um
XSD bias_top en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; carries no current, only discharges V1, V2 and the shunts

* wide input span
xatt v1 v2 span bias_top en vdd vss vga_att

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
