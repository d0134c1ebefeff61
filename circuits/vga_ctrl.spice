* vga_ctrl: control voltage to the V3 - V4 difference
.subckt vga_ctrl vctrl v3 v4 vtop nbias pbias vdd vss

* control divider
XRV1 vctrl half vss sky130_fd_pr__res_high_po w=0.69 l=127 ; 60 kOhm, halves vctrl with XRV2
XRV2 half vss vss sky130_fd_pr__res_high_po w=0.69 l=127 ; 60 kOhm, same device as XRV1 so the ratio holds at every corner

* reference chain, ref = V0/2 and cref = clamp level
XRA1 vdd top1 vss sky130_fd_pr__res_high_po w=0.69 l=116.78 ; five segments make the 277 kOhm top, 6 uA in the chain
XRA2 top1 top2 vss sky130_fd_pr__res_high_po w=0.69 l=116.78 ; top segment
XRA3 top2 top3 vss sky130_fd_pr__res_high_po w=0.69 l=116.78 ; top segment
XRA4 top3 top4 vss sky130_fd_pr__res_high_po w=0.69 l=116.78 ; top segment
XRA5 top4 cref vss sky130_fd_pr__res_high_po w=0.69 l=116.08 ; top segment, shortened by what XRB gained
XRB cref ref vss sky130_fd_pr__res_high_po w=0.69 l=3.5 ; 2.2 kOhm, clamp point at vctrl = 0.1497 vdd, 4 mV of vctrl under 0.3 V at 1.98 V
XRC ref vss vss sky130_fd_pr__res_high_po w=0.69 l=41.9 ; 20.3 kOhm sets ref to 0.0675 vdd

* degenerated pair
XMT1 sa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=12 nf=12 ad=31.32 as=31.32 pd=109.2 ps=109.2 ; 10 uA, forty times the area of two units, about 0.4 mV of V3 - V4 offset sigma
XMT2 sb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=12 nf=12 ad=31.32 as=31.32 pd=109.2 ps=109.2 ; as XMT1
XMPA da half sa sa sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; own well at its source, so no body effect bends k, four times the first area for about 0.35 mV of offset sigma
XMPB db ref sb sb sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; own well at its source, so no body effect bends k
XRS sa sb vss sky130_fd_pr__res_high_po w=0.69 l=167 ; 79 kOhm, with 2/gm of the pair gives k = 0.2

* fold mirrors
XMFA da da ea vss sky130_fd_pr__nfet_01v8_lvt w=400 l=6 ad=116 as=116 pd=800.58 ps=800.58 ; weak inversion keeps da low enough for the pair to saturate
XMFB db db eb vss sky130_fd_pr__nfet_01v8_lvt w=400 l=6 ad=116 as=116 pd=800.58 ps=800.58 ; weak inversion keeps db low enough for the pair to saturate
XMOA fa da ga vss sky130_fd_pr__nfet_01v8_lvt w=400 l=6 ad=116 as=116 pd=800.58 ps=800.58 ; 1:1 copy of the half side
XMOB fb db gb vss sky130_fd_pr__nfet_01v8_lvt w=400 l=6 ad=116 as=116 pd=800.58 ps=800.58 ; 1:1 copy of the ref side
XREA ea vss vss sky130_fd_pr__res_high_po w=5.7 l=78 ; 4.5 kOhm, 45 mV at 10 uA cuts the mirror's threshold mismatch by about 3 and keeps da under 0.45 V at ff_hot
XREB eb vss vss sky130_fd_pr__res_high_po w=5.7 l=78 ; as XREA
XRGA ga vss vss sky130_fd_pr__res_high_po w=5.7 l=78 ; as XREA
XRGB gb vss vss sky130_fd_pr__res_high_po w=5.7 l=78 ; as XREA
XMKA v3 casc fa vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; cascode holds fa near da, without it DIBL adds 8 % to the load current
XMKB v4 casc fb vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; cascode holds fb near db

* cascode bias, two stacked diodes at the fold densities
XMKP casc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one pbias unit, 5 uA
XMKD casc casc kfoot vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; half of a cascode at half the current
XMKF kfoot kfoot kdeg vss sky130_fd_pr__nfet_01v8_lvt w=200 l=6 ad=58 as=58 pd=400.58 ps=400.58 ; half of a fold device at half the current
XRKF kdeg vss vss sky130_fd_pr__res_high_po w=2.85 l=78 ; twice XREA at half the current, so kfoot sits at da

* loads
XRL3 vtop v3 vss sky130_fd_pr__res_high_po w=2.85 l=174 ; 20 kOhm, wide for matching
XRL4 vtop v4 vss sky130_fd_pr__res_high_po w=2.85 l=174 ; 20 kOhm, wide for matching

* clamp amplifier
* The clamp level is a fixed fraction of vdd like ref, so it cannot be held at 0.3 V exactly.
* It sits 24 to 29 mV of vctrl above V0. At ff_hot and 1.98 V its soft knee already lifts
* half by 0.4 mV at vctrl = 0.3 V, which we accept for the sign margin at vctrl = 0.
XMCT ctail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one pbias unit, 5 uA
XMC1 gate half ctail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; well at vdd, the body effect leaves room under the drain, area for offset
XMC2 dm cref ctail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; well at vdd, the body effect leaves room under the drain, area for offset
XMM1 dm dm vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; long for output resistance and matching
XMM2 gate dm vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pulls the clamp gate low when idle
XMCL vdd gate half vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; sources the 5 uA needed at vctrl = 0 with little gate drive
XCC gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pF dominant pole for the clamp loop

Cw_vctrl vctrl vss 10f ; estimated wire load
Cw_v3 v3 vss 10f ; estimated wire load
Cw_v4 v4 vss 10f ; estimated wire load
Cw_vtop vtop vss 10f ; estimated wire load
* nbias feeds nothing here and stays for the common pinout
Cw_nbias nbias vss 5f ; estimated wire load
Cw_pbias pbias vss 10f ; estimated wire load
.ends vga_ctrl
