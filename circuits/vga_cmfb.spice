* vga_cmfb: output common-mode error amplifier
.subckt vga_cmfb mid cmc nbias en en_n vdd vss

* half-supply reference
XSW head en_n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; opens the divider in power-down, 240 Ohm at ss_cold moves ref by about 1 mV
XRT1 head top vss sky130_fd_pr__res_high_po w=0.69 l=100 ; two units a side, about 95 kOhm and 9.5 uA at 1.8 V
XRT2 top ref vss sky130_fd_pr__res_high_po w=0.69 l=100 ; unit
XRB1 ref bottom vss sky130_fd_pr__res_high_po w=0.69 l=100 ; unit
XRB2 bottom vss vss sky130_fd_pr__res_high_po w=0.69 l=100 ; unit

* input pair
XMN1 mirror mid tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; lvt leaves 0.2 V for the tail at ss_cold
XMN2 cmc ref tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as XMN1

* mirror load
XMP1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 ; same current density as the output sources, so cmc rests near its balance point
XMP2 cmc mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 ; as XMP1

* tail
XMT1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two nbias units, 10 uA
XMT2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit

Cw_mid mid vss 10f ; estimated wire load
Cw_cmc cmc vss 10f ; estimated wire load
Cw_nbias nbias vss 10f ; estimated wire load
.ends vga_cmfb
