* vga_out: current fold, output loads and range switch
.subckt vga_out outa outb voutp voutn mid cmc range en en_n vdd vss

* fold diodes at outa, cascoded
XMDA1 kina outa sda1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 4 units make 192 squares, outa peaks near 0.7 V in ss_cold
XMDA2 kina outa sda2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMDA3 kina outa sda3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMDA4 kina outa sda4 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XKIA1 outa cb kina vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; cascode holds the diode drain near n1, the same Vds as the mirror
XKIA2 outa cb kina vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XKIA3 outa cb kina vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XKIA4 outa cb kina vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit

* outa mirror into voutp, cascoded
XMSA1 kouta outa ssa1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; same unit as the diode
XMSA2 kouta outa ssa2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMSA3 kouta outa ssa3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMSA4 kouta outa ssa4 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XKOA1 voutp cb kouta vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; keeps the copy ratio flat over the output swing, about 0.4 V of Vds left at ss_cold
XKOA2 voutp cb kouta vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XKOA3 voutp cb kouta vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XKOA4 voutp cb kouta vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit

* fold diodes at outb, cascoded
XMDB1 kinb outb sdb1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; as XMDA
XMDB2 kinb outb sdb2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMDB3 kinb outb sdb3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMDB4 kinb outb sdb4 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XKIB1 outb cb kinb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; as XKIA
XKIB2 outb cb kinb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XKIB3 outb cb kinb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XKIB4 outb cb kinb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit

* outb mirror into voutn, cascoded
XMSB1 koutb outb ssb1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; as XMSA
XMSB2 koutb outb ssb2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMSB3 koutb outb ssb3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XMSB4 koutb outb ssb4 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.625 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XKOB1 voutn cb koutb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; as XKOA
XKOB2 voutn cb koutb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XKOB3 voutn cb koutb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
XKOB4 voutn cb koutb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit

* fold degeneration
* Every diode and mirror unit has its own source resistor. The lvt units sit near weak inversion,
* where their threshold mismatch set 7 to 8 mV of output offset sigma per group, and the resistors
* take that under 4.5 mV. The drop also lifts outa, and at the peak current in ss_cold it eats the
* MP1 drain margin and costs linearity, so we stopped at gm R near 0.75.
XRDA1 sda1 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; 1.15 kOhm and 35 mV at rest in ss_cold, gm R of 0.74
XRDA2 sda2 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XRDA3 sda3 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XRDA4 sda4 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XRSA1 ssa1 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XRSA2 ssa2 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XRSA3 ssa3 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XRSA4 ssa4 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XRDB1 sdb1 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XRDB2 sdb2 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XRDB3 sdb3 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XRDB4 sdb4 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XRSB1 ssb1 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XRSB2 ssb2 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XRSB3 ssb3 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XRSB4 ssb4 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit

* cascode bias
* cb sits one cascode Vgs above n1, and n1 takes a quarter of vdd - cb. The ratio of two
* res_high_po pieces sets n1, so it does not move with the resistor corner. A larger share
* leaves the input cascodes short of Vds at ff_hot, a smaller one starves the mirrors at ss_hot.
XSC head en_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; opens the string in power-down, under 600 Ohm and 3 mV at 7 uA
XRCT head cb vss sky130_fd_pr__res_high_po w=0.69 l=400 ; about 190 kOhm, 4 to 7 uA
XKB cb cb n1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; cascode density at 5 uA, so the diode and mirror drains sit near n1
XRCB n1 vss vss sky130_fd_pr__res_high_po w=0.69 l=100 ; about 47 kOhm, n1 near 0.2 V at ss_cold
XCB cb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; holds cb against the cascode gate currents
XOC cb en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; cascodes off in power-down

* pMOS sources
XMPA1 voutp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; lvt keeps cmc near 0.71 V at ss_cold, above the error amplifier floor
XMPA2 voutp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 4 units, same W/L as the amplifier load, l=2 for output resistance at full swing
XMPA3 voutp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; unit
XMPA4 voutp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; unit
XMPB1 voutn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; as XMPA
XMPB2 voutn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; unit
XMPB3 voutn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; unit
XMPB4 voutn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; unit

* power-down pulls
XOM cmc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; pMOS sources off
XOP voutp en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, so the outputs see under 1 fF each in use
XON voutn en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* With the cascodes off nothing else holds the fold gates, and core leakage floated outa near 1 V.
XOA outa en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOB outb en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* high range loads
XRHP voutp mid vss sky130_fd_pr__res_high_po w=1.41 l=13 ; about 3.3 kOhm including the contact head, the gain the stage had before its mirrors were cascoded
XRHN voutn mid vss sky130_fd_pr__res_high_po w=1.41 l=13 ; about 3.3 kOhm

* low range loads
XRLP voutp lowp vss sky130_fd_pr__res_high_po w=1.41 l=2.9 ; 0.95 kOhm, with Ron and the output resistance the step is 12 dB
XRLN voutn lown vss sky130_fd_pr__res_high_po w=1.41 l=2.9 ; 0.95 kOhm

* range switches
* Both switches sit in one isolated p-well tied to mid, so their threshold carries no body effect at vdd/2.
XSWP lowp low mid mid sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; l=0.5 has a lower threshold than l=0.15, 0.23 V overdrive and 100 Ohm at ss_cold
XSWN lown low mid mid sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; as XSWP
* The kit's pw2dn model puts a few pOhm of series resistance on the p-well, and round-off across
* it injects false current into mid. The n+ diffusion diode with rs_int=0 stands in, its area set
* for the pw2dn zero-bias capacitance of the pocket.
XDW mid vdd sky130_fd_pr__diode_pw2nd_05v5 area=104 perim=70 rs_int=0 ; switch p-well 300 um2 and 70 um, 141 fF as pw2dn

* range inverter
XMPI low range vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; charges both switch gates in a few ns
XMNI low range vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; minimum length

* common-mode loop compensation
XCC cmc mid sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; 1.5 pF Miller capacitor from cmc to the output common mode, 60 deg at ff_cold in both ranges

Cw_outa outa vss 10f ; estimated wire load
Cw_outb outb vss 10f ; estimated wire load
Cw_voutp voutp vss 20f ; estimated wire load
Cw_voutn voutn vss 20f ; estimated wire load
Cw_mid mid vss 10f ; estimated wire load
Cw_cmc cmc vss 10f ; estimated wire load
Cw_range range vss 5f ; estimated wire load
.ends vga_out
