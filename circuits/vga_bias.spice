* vga_bias: bias lines nb, nbias and pbias from the reference current
.subckt vga_bias iref enable nb nbias pbias en en_n vdd vss

* enable buffer
* Sized for up to 1 pF of switch gates on each of en and en_n across the channel, which gives
* edges of 2 to 4 ns at ss_cold. The pMOS devices are l=0.25 because at l=0.15 an open one
* leaks about 57 nA per um at ff_hot.
XMPE1 en_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; drives en_n and the second stage
XMNE1 en_n enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about the pMOS drive
XMPE2 en en_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same load on en as on en_n
XMNE2 en en_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about the pMOS drive

* reference input, wide-swing cascode biased by the resistor drop
XR1 iref ref vss sky130_fd_pr__res_high_po w=0.69 l=40 ; about 19 kOhm, its 0.19 V drop sets the Vds of XMN0 and XMNA
XMC0a ref iref foot vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode unit, weak inversion for low Vdsat
XMC0b ref iref foot vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; two units carry iref
XMN0a foot ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; master unit, l=2 for matching
XMN0b foot ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; two units carry iref

* half copy into the pbias diode
XMNA tap ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one master unit, 5 uA
XMCA pbias iref tap vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same Vds as MN0, fits under pbias at ss_cold

* pbias line
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the pbias unit itself at 5 uA

* nb and nbias lines fed by plain pMOS copies
XMP1 nb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; l=2 pfet output is flat within 1 %, no cascode needed
XMP2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; l=2 pfet output is flat within 1 %, no cascode needed
XMB1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; nb unit, 2.5 uA
XMB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; nb unit, 2.5 uA
XMB3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the nbias unit itself at 5 uA

* power-down
XMXR ref en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; takes a reference current that keeps flowing, about 20 mV at ss_cold
XMXP pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds a line whose sources are already off, l=0.5 for low leakage when open
XMXB nb en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMXP
XMXN nbias en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMXP

Cw_iref iref vss 10f ; estimated wire load
Cw_nb nb vss 20f ; estimated wire load
Cw_nbias nbias vss 20f ; estimated wire load
Cw_pbias pbias vss 20f ; estimated wire load
.ends vga_bias
