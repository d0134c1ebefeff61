* vga_cal: output offset calibration, input short, sense amplifier and current memory
.subckt vga_cal v1 v2 voutp voutn short track track_n sense_en nbias pbias en en_n vdd vss

* control inverters
XMPS short_n short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNS short_n short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPE sense_n sense_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNE sense_n sense_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input short
* v1 and v2 sit at vdd, so a lone pMOS with its well at vdd is fully on. It must hold V1 - V2
* near zero against a tone at the pins while the track loop runs, because the sense amplifier
* rectifies what gets through. At w=2 (about 1.5 kOhm) 11 to 15 % of a 10 MHz tone reached the
* core and a full-scale tone moved the residual by 0.6 mV. At w=24 under 1.3 % gets through at
* every corner, and the switch's off capacitance on v1 and v2 costs about 0.05 dB of gain.
XMSH v1 short_n v2 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; about 140 Ohm at tt against 8 kOhm of each coupling capacitor at 10 MHz

* sense switches
* Small devices, so the outputs see a few fF each while they are open. Closed, they lead into about
* 3 pF of pair gate a side, and at minimum width their nMOS halves, near threshold at ss_cold,
* put a pole under 1 MHz that took the track loop margin to 34 deg. At w=2 it is 62 deg.
XSNP voutp sense_en sp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPP voutp sense_n sp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNN voutn sense_en sn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPN voutn sense_n sn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* park at the output common mode, cascode bias
* The pair inputs wait at vdd/2, so closing the sense switches puts no charge step on the outputs.
* cg sits 0.11 vdd above the output common mode, which leaves the pair about 0.18 V of Vds at ss_cold.
XSK head en_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; opens the string in power-down, 1.2 kOhm drops 2 mV
XRK1 head cg vss sky130_fd_pr__res_high_po w=0.35 l=390 ; about 1 MOhm in all, under 2 uA at rest
XRK2 cg park vss sky130_fd_pr__res_high_po w=0.35 l=110
XRK3 park vss vss sky130_fd_pr__res_high_po w=0.35 l=500 ; half the string
XKP sp sense_n park vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN sn sense_n park vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gated bias
* nbias reaches the tails only while sense_en is high, otherwise their gates are pulled down.
XGN nbias sense_en bon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGP nbias sense_n bon vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGD bon sense_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense pair
* Twelve 10/10 units a side. Four gave 0.63 mV of sense offset sigma at ss_cold, eight 0.48 mV,
* and twelve with degenerated loads 0.28 mV. The pair works in weak inversion, so the tail stays
* near 0.3 V at ss_cold with the outputs at 0.81 V.
XMA1 ka sp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA2 ka sp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA3 ka sp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA4 ka sp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA5 ka sp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA6 ka sp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA7 ka sp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA8 ka sp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA9 ka sp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA10 ka sp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA11 ka sp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA12 ka sp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB1 kb sn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2 kb sn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB3 kb sn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB4 kb sn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB5 kb sn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB6 kb sn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB7 kb sn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB8 kb sn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB9 kb sn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB10 kb sn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB11 kb sn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB12 kb sn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XKA oa cg ka vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, the pair alone gave a DC gain near 180
XKB ob cg kb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT tail bon vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one nbias unit, 5 uA

* pair loads
* Two long units a side at 2.5 uA, each on its own 80 kOhm (0.1 V), which halves their share of
* the offset. At ff_hot the lvt threshold falls near 0.25 V, and narrower units ran out of Vds
* there and cut the loop gain.
XLA1 oa load la1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRLA1 vdd la1 vss sky130_fd_pr__res_high_po w=0.35 l=80
XLA2 oa load la2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRLA2 vdd la2 vss sky130_fd_pr__res_high_po w=0.35 l=80
XLB1 ob load lb1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRLB1 vdd lb1 vss sky130_fd_pr__res_high_po w=0.35 l=80
XLB2 ob load lb2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRLB2 vdd lb2 vss sky130_fd_pr__res_high_po w=0.35 l=80

* common mode of the sense outputs
* Two integrators fighting over one differential error would leave their common mode free, so
* the pair outputs carry their own common-mode loop. It holds the mean of oa and ob at ref, the
* gate of a half-size memory replica at 5 uA, which puts each memory device near 10 uA whatever
* correction it holds. Each pair compares one output with ref, and the ref sides feed the diode
* that the loads copy, so a rising common mode lowers the load current.
XCA1 vdd ca cta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCA2 load ref cta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB1 vdd cb ctb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB2 load ref ctb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRCA oa ca vss sky130_fd_pr__res_high_po w=0.69 l=4 ; no current, the stability bench's break point
XRCB ob cb vss sky130_fd_pr__res_high_po w=0.69 l=4
XCTA cta bon vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half an nbias unit
XCTB ctb bon vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half an nbias unit
XLD1 load load ld1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same as one load side
XRLD1 vdd ld1 vss sky130_fd_pr__res_high_po w=0.35 l=80
XLD2 load load ld2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRLD2 vdd ld2 vss sky130_fd_pr__res_high_po w=0.35 l=80

* memory replica
XMR ref ref rs vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half a memory device
XRR vdd rs vss sky130_fd_pr__res_high_po w=0.69 l=20 ; twice the memory degeneration
XMRS ref bon vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one nbias unit, 5 uA

* park the pair outputs at vdd
* With sense_en low the open track switches see vdd on their pair side. Only their pMOS halves
* then leak, at Vgs = 0, and both hold nodes leak the same way, so the drift is mostly common mode.
* In power-down track stays high, so the same pull-ups charge both hold nodes to vdd and the
* memory devices turn off by their own gates, with no switch in their sources.
XUA oa sense_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUB ob sense_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* track switches
* The pMOS half is a standard device at l=2, which leaks about 1 pA at ff_hot, where l=0.15 leaks
* 1 nA. The nMOS half is low-threshold so that the switch still conducts at the low hold voltages
* of ss_cold, and it never leaks in hold, because its gate sits below both of its terminals.
XTNA oa track ha vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPA oa track_n ha vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTNB ob track hb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPB ob track_n hb vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half-size dummies, driven in antiphase
XDNA ha track_n ha vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XDPA ha track ha vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XDNB hb track_n hb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XDPB hb track hb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58

* hold capacitors
* 3 pF keeps the switch charge under 1 % of the held voltage and 1 pA under 4 mV in 10 ms.
XCHA ha vdd sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCHB hb vdd sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* gate resistors
* They carry no current and give the stability bench its break point beside each hold node.
XRGA ha ga vss sky130_fd_pr__res_high_po w=0.69 l=4
XRGB hb gb vss sky130_fd_pr__res_high_po w=0.69 l=4

* memory devices
* Each pushes its current into one output. A rising voutp pulls oa and ha down, which raises the
* current of the device on ha, so that device must feed voutn.
* A light 5 kOhm degeneration keeps gm near 60 uA/V for loop gain, and the small drop keeps the
* hold nodes high enough for the cascoded pair at ss_cold.
XMMA voutn ga sa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8/1 near weak inversion at 10 uA, about 5 fF on the output
XRMA vdd sa vss sky130_fd_pr__res_high_po w=0.69 l=10
XMMB voutp gb sb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRMB vdd sb vss sky130_fd_pr__res_high_po w=0.69 l=10

Cw_voutp voutp vss 3f ; estimated wire load
Cw_voutn voutn vss 3f ; estimated wire load
Cw_sp sp vss 5f ; estimated wire load
Cw_sn sn vss 5f ; estimated wire load
Cw_ka ka vss 5f ; estimated wire load
Cw_kb kb vss 5f ; estimated wire load
Cw_oa oa vss 10f ; estimated wire load
Cw_ob ob vss 10f ; estimated wire load
Cw_ga ga vss 5f ; estimated wire load
Cw_gb gb vss 5f ; estimated wire load
.ends vga_cal
