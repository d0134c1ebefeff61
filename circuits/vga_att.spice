* vga_att: switched shunt capacitors of the wide input span
.subckt vga_att v1 v2 span bias_top en vdd vss

* span gate
* span_n is span nanded with en, so in power-down the switches open and the hold-ups tie both
* shunts to the switched top at vss whatever level span takes, and a span pin left between the
* rails draws no current through the stack.
XMPI span_n span vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drives the 16 switch gates with edges near 2 ns at ss_cold
XMPN span_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds span_n at vdd in power-down
XMNI span_n span stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; two in series at twice the inverter's width
XMNN stack en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* shunt on v1
* With span at 1 the shunt works against Cs + Cp, where Cp is what v1 carries in the channel.
* V1 - V2 is 0.773 of inp - inn at 10 MHz at tt with the switches open, so Cs + Cp = 2.59 pF,
* and the shunt is 3 (Cs + Cp) = 7.8 pF with the switch's own capacitance, for a step of four.
XSA1 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 8 units, 56 um: 72 Ohm at ss_cold, at most 38 fF at v1 when open
XSA2 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSA3 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSA4 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSA5 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSA6 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSA7 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSA8 v1 span_n shunt1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XCA1 shunt1 vdd sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 ; 5 units of 1.53 pF, each under the generator's 30 um limit, returned to vdd like the bias resistor
XCA2 shunt1 vdd sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 ; unit
XCA3 shunt1 vdd sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 ; unit
XCA4 shunt1 vdd sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 ; unit
XCA5 shunt1 vdd sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 ; unit
* The hold-up is a transmission gate to the top of v1's bias resistor. While span is 0 it holds
* shunt1 at that top, vdd in use and vss in power-down, so the open switch never has voltage across it.
XHA shunt1 span bias_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; closing the switch then moves only its channel charge
XHNA shunt1 span_n bias_top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; a pMOS alone stops a threshold above vss
Cw_v1 v1 vss 5f ; estimated wire load

* shunt on v2, the mirror image of v1
XSB1 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; as XSA
XSB2 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSB3 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSB4 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSB5 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSB6 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSB7 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XSB8 v2 span_n shunt2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; unit
XCB1 shunt2 vdd sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 ; as XCA
XCB2 shunt2 vdd sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 ; unit
XCB3 shunt2 vdd sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 ; unit
XCB4 shunt2 vdd sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 ; unit
XCB5 shunt2 vdd sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 ; unit
XHB shunt2 span bias_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XHA
XHNB shunt2 span_n bias_top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XHNA
Cw_v2 v2 vss 5f ; estimated wire load
.ends vga_att
