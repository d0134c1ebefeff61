* vga_out: current fold, output loads and range switch
.subckt vga_out outa outb voutp voutn mid cmc range vdd vss

* fold diodes at outa
XMDA1 outa outa vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 4 units make 192 squares, outa stays under 0.63 V at 180 uA in ss_cold
XMDA2 outa outa vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMDA3 outa outa vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMDA4 outa outa vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit

* outa mirror into voutp
XMSA1 voutp outa vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; same unit as the diode, l=0.625 so the copy ratio moves less with the output swing
XMSA2 voutp outa vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMSA3 voutp outa vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMSA4 voutp outa vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit

* fold diodes at outb
XMDB1 outb outb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; as XMDA
XMDB2 outb outb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMDB3 outb outb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMDB4 outb outb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit

* outb mirror into voutn
XMSB1 voutn outb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; same unit as the diode, l=0.625 so the copy ratio moves less with the output swing
XMSB2 voutn outb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMSB3 voutn outb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMSB4 voutn outb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit

* pMOS sources
XMPA1 voutp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; lvt keeps cmc near 0.71 V at ss_cold, above the error amplifier floor
XMPA2 voutp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 4 units, same W/L as the amplifier load, l=2 for output resistance at full swing
XMPA3 voutp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; unit
XMPA4 voutp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; unit
XMPB1 voutn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; as XMPA
XMPB2 voutn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; unit
XMPB3 voutn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; unit
XMPB4 voutn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; unit

* high range loads
XRHP voutp mid vss sky130_fd_pr__res_high_po w=1.41 l=14 ; 3.5 kOhm including the contact head
XRHN voutn mid vss sky130_fd_pr__res_high_po w=1.41 l=14 ; 3.5 kOhm

* low range loads
XRLP voutp lowp vss sky130_fd_pr__res_high_po w=1.41 l=2.9 ; 0.95 kOhm, with Ron and the output resistance the step is 12 dB
XRLN voutn lown vss sky130_fd_pr__res_high_po w=1.41 l=2.9 ; 0.95 kOhm

* range switches
* Both switches sit in one isolated p-well tied to mid, so their threshold carries no body effect at vdd/2.
XSWP lowp low mid mid sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; l=0.5 has a lower threshold than l=0.15, 0.23 V overdrive and 100 Ohm at ss_cold
XSWN lown low mid mid sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; as XSWP
* rs_int=0 because the kit series resistance of about 1e-9 Ohm gives the diode an internal node near 1e11 S,
* and its round-off injects about 20 uA of false current into mid.
XDW mid vdd sky130_fd_pr__diode_pw2nd_05v5 area=300 perim=70 rs_int=0 ; p-well to deep n-well, estimated from both switches

* range inverter
XMPI low range vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; charges both switch gates in a few ns
XMNI low range vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; minimum length

* common-mode loop compensation
XCC cmc mid sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF Miller capacitor from cmc to the output common mode, over 60 degrees in both ranges

Cw_outa outa vss 10f ; estimated wire load
Cw_outb outb vss 10f ; estimated wire load
Cw_voutp voutp vss 20f ; estimated wire load
Cw_voutn voutn vss 20f ; estimated wire load
Cw_mid mid vss 10f ; estimated wire load
Cw_cmc cmc vss 10f ; estimated wire load
Cw_range range vss 5f ; estimated wire load
.ends vga_out
