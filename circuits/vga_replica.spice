* vga_replica: replica cell servo that sets vtop
.subckt vga_replica vtop nbias pbias en en_n vdd vss

* quarter-size replica cell, G at vdd
* Each device is a quarter of its core counterpart, built from the core's own finger width
* and length, so the replica runs at the core's current density.
XMN1A vdd vdd x x sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 2 of the core's 8 fingers of 15
XMN1B vdd vdd x x sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; finger
XMP1A d y x x sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 2 of the core's 8 fingers of 10
XMP1B d y x x sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; finger
XMN2A vdd sg y y sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 2 of the core's 8 fingers of 10
XMN2B vdd sg y y sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; finger
XMB y nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one nbias unit, 5 uA is a quarter of IB

* replica wells
* The kit's pw2dn model puts a few pOhm of series resistance on the p-well, and round-off across
* it injects false current (with pw2dn here the replica cell ran 9 % high). The p-wells use the
* n+ diffusion diode with rs_int=0, its area set for the pw2dn zero-bias capacitance of the pocket.
XDW1 x vdd sky130_fd_pr__diode_pw2nd_05v5 area=49 perim=50 rs_int=0 ; MN1 p-well 18 x 7 um, 66 fF as pw2dn
XDW2 y vdd sky130_fd_pr__diode_pw2nd_05v5 area=33 perim=38 rs_int=0 ; MN2 p-well 13 x 6 um, 44 fF as pw2dn
XDW3 vss x sky130_fd_pr__model__parasitic__diode_pd2nw area=91 perim=40 ; MP1 n-well over the substrate, 13 x 7 um

* replica load branch
* The 10 uA sink copies one cascoded control half rather than an nbias unit. An l=2 nbias sink
* at s runs 15 % high, and each 1 % error here moves the cell current by about 1.3 %.
XRL vtop s vss sky130_fd_pr__res_high_po w=2.85 l=174 ; same 20 kOhm device as the control loads
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=12 nf=12 ad=31.32 as=31.32 pd=109.2 ps=109.2 ; control tail copy, 10 uA
XMTP fold vss tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; control pair device copy, keeps the tail drain near its control voltage
XMLD fold fold foldfoot vss sky130_fd_pr__nfet_01v8_lvt w=400 l=1.5 ad=116 as=116 pd=800.58 ps=800.58 ; control fold diode copy
XRLD foldfoot vss vss sky130_fd_pr__res_high_po w=5.7 l=117 ; control fold degeneration copy
XML sink fold sinkfoot vss sky130_fd_pr__nfet_01v8_lvt w=400 l=1.5 ad=116 as=116 pd=800.58 ps=800.58 ; control fold output copy, so s tracks V3 and V4
XRLS sinkfoot vss vss sky130_fd_pr__res_high_po w=5.7 l=117 ; control fold degeneration copy
XMLK s cb sink vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=1 ad=5.57 as=5.57 pd=39.98 ps=39.98 ; XMC density at 10 uA, holds sink within 80 mV of fold
XRG s sg vss sky130_fd_pr__res_high_po w=1.41 l=2 ; carries no DC current, gives the stability bench its series break point

* fold diode copy and error mirror
XMD d d sd vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.625 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; half a fold diode unit, the core's density at a quarter cell
XRD1 sd sd1 vss sky130_fd_pr__res_high_po w=5.7 l=17 ; two fold source resistors in series, the fold's drop at half its current
XRD2 sd1 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XMM mm d sm vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.625 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 1:1 copy of XMD
XRM1 sm sm1 vss sky130_fd_pr__res_high_po w=5.7 l=17 ; as XRD1
XRM2 sm1 vss vss sky130_fd_pr__res_high_po w=5.7 l=17 ; unit
XMC err cb mm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; cascode holds mm at the d voltage
XMR err pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 12.5 uA target, a quarter of the cell current

* cascode bias
* Without the cascodes the copies run 4 to 9 % off because err and s sit up to 1 V above d and fold.
XMCS cb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one pbias unit, 5 uA
XMCB cb cb low vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=1 ad=2.78 as=2.78 pd=19.78 ps=19.78 ; XMC density at 5 uA
XMCL low low vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.625 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; XMD density at 5 uA, so low sits at d

* pass device
XMP vtop err vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; lvt keeps err high enough for the cascode, wide for 0.15 V headroom at ff_hot
XCC vtop err sky130_fd_pr__cap_mim_m3_1 w=26 l=26 ; Miller capacitor, about 1.4 pF, 56 deg at ff_cold

* power-down
* vtop goes to vdd rather than vss. XMP then has no voltage across it, and S at vdd lets MN2
* hold Y high in the replica and in every core cell, so MP1 stays off whatever G does. With
* vtop at vss Y floats, and the core drew 1.1 mA at tt while its gates were still at vdd.
XMXE err en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; few pA into err when open
XMXT vtop en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the loads carry no current in power-down

Cw_vtop vtop vss 10f ; estimated wire load
Cw_nbias nbias vss 5f ; estimated wire load
Cw_pbias pbias vss 5f ; estimated wire load
.ends vga_replica
