* vga_cal_seq as its synthesised gate netlist in Icarus, driving the channel through kit buffers
.subckt vga_cal_seq_cosim clk rst_n enable cal range range_sel short track track_n sense_en done vdd vss

* pins into the logic, clk already digital
abridge_in [rst_n enable cal range] [rst_n_d enable_d cal_d range_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* signoff reads $ROOT as the project's folder and links the file into the run folder. The
* Makefile compiles it from circuits/vga_cal_seq_gates.v before any bench runs.
alogic [clk rst_n_d enable_d cal_d range_d] [range_sel_d short_d track_d track_n_d sense_en_d busy_d done_d] seq_gates
.model seq_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/vga_cal_seq_gates.vvp"]

* The bridge is an ideal source, so it only ever drives a buffer's input. Its high level is
* the deck's vdd parameter, which the supply source also takes.
abridge_out [range_sel_d short_d track_d track_n_d sense_en_d done_d]
+ [range_sel_i short_i track_i track_n_i sense_en_i done_i] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* Each buffer has the drive of the cell behind that pin in the synthesised netlist.
xrange_sel range_sel_i vss vss vdd vdd range_sel sky130_fd_sc_hd__buf_2
xshort short_i vss vss vdd vdd short sky130_fd_sc_hd__buf_4
xtrack track_i vss vss vdd vdd track sky130_fd_sc_hd__buf_1
xtrack_n track_n_i vss vss vdd vdd track_n sky130_fd_sc_hd__buf_1
xsense_en sense_en_i vss vss vdd vdd sense_en sky130_fd_sc_hd__buf_1
xdone done_i vss vss vdd vdd done sky130_fd_sc_hd__buf_1
.ends vga_cal_seq_cosim
