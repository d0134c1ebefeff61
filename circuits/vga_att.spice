* vga_att: switched shunt capacitors of the wide input span
.subckt vga_att v1 v2 span vdd vss

* span inverter
XMPI span_n span vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI span_n span vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* shunt on v1
* With span at 1 the shunt and the 2 pF coupling divide the input by four, which needs
* 3 (Cs + Cp) with the Cp that the gates carry in the channel.
XSA1 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 8 units, about 55 um for Ron under 80 Ohm at ss_cold
XSA2 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSA3 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSA4 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSA5 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSA6 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSA7 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSA8 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XCA1 shunt1 vdd sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 ; two units near 7.6 pF, returned to vdd like the bias resistor
XCA2 shunt1 vdd sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 ; unit
XHA shunt1 span vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds shunt1 at the DC level of v1 while span is 0, so closing the switch moves only its channel charge

* shunt on v2, the mirror image of v1
XSB1 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; as XSA
XSB2 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSB3 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSB4 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSB5 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSB6 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSB7 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSB8 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XCB1 shunt2 vdd sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 ; as XCA
XCB2 shunt2 vdd sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 ; unit
XHB shunt2 span vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XHA
.ends vga_att
