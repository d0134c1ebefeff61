* vga_ctrl: control voltage to the V3 - V4 difference
.subckt vga_ctrl vctrl v3 v4 vtop nbias pbias en en_n vdd vss

* control divider
XRV1 vctrl half vss sky130_fd_pr__res_high_po w=0.69 l=127 ; 60 kOhm, halves vctrl with XRV2
XRV2 half foot vss sky130_fd_pr__res_high_po w=0.69 l=127 ; 60 kOhm, same device as XRV1 so the ratio holds at every corner
XMXF foot en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 100 Ohm, moves half by under 0.7 mV at vctrl = 1.3 V, 0.1 nA open at ff_hot

* reference core
* The taps are I times a res_high_po string, and I is (VBE + (R2/R1) VT ln 8)/R2, so the taps
* follow the bracket alone. R2/R1 near 10.3 makes the bracket flat from -20 to 85 C.
XMR1 bga bgg vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=8 ad=18.56 as=18.56 pd=68.64 ps=68.64 ; Vsg 1.19 V at ss_cold leaves the error pair 0.18 V, area for 0.35 % of current mismatch, which reaches the taps through XMR3
XMR2 bgb bgg vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=8 ad=18.56 as=18.56 pd=68.64 ps=68.64 ; as XMR1
XMR3 bgt bgg vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=8 ad=18.56 as=18.56 pd=68.64 ps=68.64 ; string copy, its error goes straight into both taps
XQ1 vss vss bga sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A vss vss bgq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B vss vss bgq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C vss vss bgq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D vss vss bgq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E vss vss bgq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F vss vss bgq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G vss vss bgq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H vss vss bgq sky130_fd_pr__pnp_05v5_W3p40L3p40
XRR1 bgb bgq vss sky130_fd_pr__res_high_po w=0.69 l=104 ; R1 49.5 kOhm, VT ln 8 across it
XRR2A bga vss vss sky130_fd_pr__res_high_po w=0.69 l=1081.7 ; R2 510 kOhm, the VBE share of I
XRR2B bgb vss vss sky130_fd_pr__res_high_po w=0.69 l=1081.7 ; as XRR2A

* taps, ref = V0/2 and cref = clamp level
* XRS3 only lifts bgt near the emitter nodes so that XMR3 copies at their Vsd.
XRS3 bgt cref vss sky130_fd_pr__res_high_po w=0.69 l=389 ; 184 kOhm
XRS2 cref ref vss sky130_fd_pr__res_high_po w=0.69 l=23.04 ; 11.4 kOhm, clamp point at vctrl = 0.300 V
XRS1 ref vss vss sky130_fd_pr__res_high_po w=0.69 l=106.46 ; 50.7 kOhm, ref at 0.1225 V

* error amplifier
* pair of two in series, so DIBL cannot turn the 0.2 V between bge and bgd into offset
XMA1 bge bga bgm1 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=8 nf=6 ad=6.96 as=6.96 pd=62.32 ps=62.32 ; weak inversion, 0.28 mV of pair offset sigma with its partner
XMA3 bgm1 bga bgs vss sky130_fd_pr__nfet_01v8_lvt w=48 l=8 nf=6 ad=6.96 as=6.96 pd=62.32 ps=62.32 ; lower half of the 16 um stack
XMA2 bgd bgb bgm2 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=8 nf=6 ad=6.96 as=6.96 pd=62.32 ps=62.32 ; as XMA1
XMA4 bgm2 bgb bgs vss sky130_fd_pr__nfet_01v8_lvt w=48 l=8 nf=6 ad=6.96 as=6.96 pd=62.32 ps=62.32 ; as XMA3

* load mirror, two in series for a 16 um channel, so it runs strongly inverted and its
* mismatch reaches the input reduced by its low gm
XMLA bgd bgd bgd1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB bgd1 bgd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLC bge bgd bge1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLD bge1 bgd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAT bgs nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 1 uA, a plain sink because the tail has 0.17 V at ss_hot
XCR bge vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; about 5 pF beside the mirror gates, puts unity near 0.12 MHz, under the load mirror and emitter poles
XRR bge bgg vss sky130_fd_pr__res_high_po w=1.41 l=2 ; carries no DC current, gives the reference bench its series break point

* start-up
* A copy of I is compared with a fixed current from pbias. Below 1.67 uA the copy loses,
* su rises and XMSG pulls the mirror gate down. Releasing on current rather than on an
* emitter voltage keeps the pull on through the region where the PNPs barely conduct
* and the amplifier sees under 1 mV.
XMR4 bgk bgg vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=8 ad=18.56 as=18.56 pd=68.64 ps=68.64 ; copy of I
XMSA bgk bgk vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two units take I
XMSB bgk bgk vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
XMSC su bgk vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three units sink 1.5 I
XMSD su bgk vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
XMSE su bgk vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
XMSP su pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half a pbias unit, 2.5 uA
XMSG bge su vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pull-down, weak so the overshoot stays small

* degenerated pair
XMT1 sa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=12 nf=12 ad=31.32 as=31.32 pd=109.2 ps=109.2 ; 10 uA, forty times the area of two units, about 0.4 mV of V3 - V4 offset sigma
XMT2 sb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=12 nf=12 ad=31.32 as=31.32 pd=109.2 ps=109.2 ; as XMT1
XMPA da half sa sa sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; own well at its source, so no body effect bends k, four times the first area for about 0.35 mV of offset sigma
XMPB db ref sb sb sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; own well at its source, so no body effect bends k
XRS sa sb vss sky130_fd_pr__res_high_po w=0.69 l=167 ; 79 kOhm, with 2/gm of the pair gives k = 0.2

* fold mirrors
* The mirror gates set the control bandwidth, so the mirrors get their matching from
* source degeneration rather than from gate area.
XMFA da da ea vss sky130_fd_pr__nfet_01v8_lvt w=400 l=1.5 ad=116 as=116 pd=800.58 ps=800.58 ; deep weak inversion keeps da low enough for the pair to saturate, a quarter of the l=6 gate load
XMFB db db eb vss sky130_fd_pr__nfet_01v8_lvt w=400 l=1.5 ad=116 as=116 pd=800.58 ps=800.58 ; as XMFA
XMOA fa da ga vss sky130_fd_pr__nfet_01v8_lvt w=400 l=1.5 ad=116 as=116 pd=800.58 ps=800.58 ; 1:1 copy of the half side
XMOB fb db gb vss sky130_fd_pr__nfet_01v8_lvt w=400 l=1.5 ad=116 as=116 pd=800.58 ps=800.58 ; 1:1 copy of the ref side
XREA ea vss vss sky130_fd_pr__res_high_po w=5.7 l=117 ; 6.75 kOhm, 68 mV at 10 uA takes the headroom that the shorter gate frees, db stays under 0.44 V at ff_hot
XREB eb vss vss sky130_fd_pr__res_high_po w=5.7 l=117 ; as XREA
XRGA ga vss vss sky130_fd_pr__res_high_po w=5.7 l=117 ; as XREA
XRGB gb vss vss sky130_fd_pr__res_high_po w=5.7 l=117 ; as XREA
XMKA v3 casc fa vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; cascode holds fa near da, without it DIBL adds 8 % to the load current
XMKB v4 casc fb vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; cascode holds fb near db

* cascode bias, two stacked diodes at the fold densities
XMKP casc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one pbias unit, 5 uA
XMKD casc casc kfoot vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; half of a cascode at half the current
XMKF kfoot kfoot kdeg vss sky130_fd_pr__nfet_01v8_lvt w=200 l=1.5 ad=58 as=58 pd=400.58 ps=400.58 ; half of a fold device at half the current
XRKF kdeg vss vss sky130_fd_pr__res_high_po w=2.85 l=117 ; twice XREA at half the current, so kfoot sits at da

* loads
XRL3 vtop v3 vss sky130_fd_pr__res_high_po w=2.85 l=174 ; 20 kOhm, wide for matching
XRL4 vtop v4 vss sky130_fd_pr__res_high_po w=2.85 l=174 ; 20 kOhm, wide for matching

* clamp amplifier
* cref is a bandgap tap, so the clamp point sits at vctrl = 0.300 V at every supply.
XMCT ctail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one pbias unit, 5 uA
XMC1 gate half ctail vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; standard threshold lifts ctail so the pair stays saturated with the follower gate near 0.55 V
XMC2 dm cref ctail vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; as XMC1
XMM1 dm dm vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; long for output resistance and matching
XMM2 gate dm vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pulls the clamp gate low when idle
XMCL vdd cg half vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; sources the 5 uA needed at vctrl = 0 with little gate drive
XCC gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; about 2 pF dominant pole, 60 deg at ff_cold once the standard-threshold pair gave the loop its full gain
XRK gate cg vss sky130_fd_pr__res_high_po w=1.41 l=2 ; carries no DC current, gives the reference bench its series break point

* power-down
* su is held low as well, because the start-up would otherwise pull bge against XMXG.
XMXG bge en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long enough that its leakage into bge is a few pA
XMXS su en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; su already sits near vss in operation
XMXC gate en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the clamp follower off

Cw_vctrl vctrl vss 10f ; estimated wire load
Cw_v3 v3 vss 10f ; estimated wire load
Cw_v4 v4 vss 10f ; estimated wire load
Cw_vtop vtop vss 10f ; estimated wire load
Cw_nbias nbias vss 5f ; estimated wire load
Cw_pbias pbias vss 10f ; estimated wire load
.ends vga_ctrl
