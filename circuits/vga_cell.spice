* vga_cell: low-voltage composite transistor
.subckt vga_cell g s d nb vdd vss

* composite stack
XMN1 vdd g x x sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; near weak inversion so MP1 carries most of Veff, l=1 for VTeq matching
XMP1 d y x x sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; Veff of the stack near 0.26 V at 50 uA in ss_cold, l=1 because MP1 sets most of the VTeq mismatch
XMN2 vdd s y y sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; wide, low Vgs keeps S and vtop down at ff_hot

* IB sink
XMB y nb vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 8 nb units, 20 uA

* well junctions
* Every well diode gets rs_int=0. The default series resistance leaves an internal node with a
* conductance near 1e11 S, and the operating point then picks up around 10 uA of false current.
XDW1 x vdd sky130_fd_pr__diode_pw2nd_05v5 area=120 perim=44 rs_int=0 ; MN1 p-well, 12 x 10 um
XDW2 y vdd sky130_fd_pr__diode_pw2nd_05v5 area=150 perim=49 rs_int=0 ; MN2 p-well, 12.5 x 12 um
XDW3 vss x sky130_fd_pr__diode_pd2nw_05v5 area=110 perim=42 rs_int=0 ; MP1 n-well, 11 x 10 um

Cw_g g vss 10f ; estimated wire load
Cw_s s vss 10f ; estimated wire load
Cw_d d vss 10f ; estimated wire load
.ends vga_cell
