* vga_cell: low-voltage composite transistor
.subckt vga_cell g s d nb vdd vss

* composite stack (eight fingers, four in each half cell of the drawn core)
XMN1 vdd g x x sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=8 ad=17.4 as=17.4 pd=122.32 ps=122.32 ; near weak inversion so MP1 carries most of Veff, l=1 for VTeq matching
XMP1 d y x x sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; Veff of the stack near 0.26 V at 50 uA in ss_cold, l=1 because MP1 sets most of the VTeq mismatch
XMN2 vdd s y y sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; wide, low Vgs keeps S and vtop down at ff_hot

* IB sink
XMB y nb vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; 8 nb units of w=8, 20 uA
.ends vga_cell
