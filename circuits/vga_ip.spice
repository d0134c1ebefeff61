* variable-gain IF amplifier with its offset calibration, the whole IP
.subckt vga_ip inp inn vctrl range span enable clk rst_n cal done voutp voutn iref vdd vss

* The sequencer's range_sel is the channel's range, so a calibration always runs in the high range.
xsequencer clk rst_n enable cal range range_sel short track track_n sense_en busy done vdd vss vga_cal_seq
xchannel inp inn vctrl range_sel span enable short track track_n sense_en voutp voutn iref vdd vss vga_top
.ends vga_ip
