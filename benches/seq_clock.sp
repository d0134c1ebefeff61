* vga_cal_seq as typed from the flow's netlist, clocked at 20 MHz through a reset release

vdd vdd 0 {vdd}
* The netlist is the synthesised one, with no clock tree and no hold buffers, so the clock edges
* must be sharp. With 1 ns edges the counter's short paths raced through its flops and it skipped counts.
vclock pclk 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
* The clock stops low after done, so the last microsecond reads the idle current.
bclk clk 0 v = time < 14.01u ? v(pclk) : 0
vreset rst_n 0 pwl(0 0 200n 0 201n {vdd})
vcal cal 0 0
vrange range 0 0

xseq clk rst_n cal range range_sel short track track_n sense_en busy done vdd 0 vga_cal_seq
cshort short 0 10f
ctrack track 0 10f
ctrackn track_n 0 10f
csense sense_en 0 10f
crange range_sel 0 10f
cbusy busy 0 10f
cdone done 0 10f

.control
option num_threads=1
save v(short) v(track) v(track_n) v(range_sel) v(done) i(vdd)
tran 5n 15.5u
meas tran short_on when v(short)=0.9 rise=1
meas tran range_on when v(range_sel)=0.9 rise=1
meas tran track_on when v(track)=0.9 rise=1
meas tran track_n_off when v(track_n)=0.9 fall=1
meas tran track_off when v(track)=0.9 fall=1
meas tran short_off when v(short)=0.9 fall=1
meas tran done_on when v(done)=0.9 rise=1
meas tran clocked_current avg i(vdd) from=3u to=12u
meas tran idle_current avg i(vdd) from=14.5u to=15.5u
let settle_us = (track_on - short_on) * 1e6
let track_us = (track_off - track_on) * 1e6
let hold_us = (short_off - track_off) * 1e6
let calibration_us = (done_on - 200n) * 1e6
let track_n_skew_ns = (track_n_off - track_on) * 1e9
let clocked_ua = -clocked_current * 1e6
let idle_na = -idle_current * 1e9
let order_ok = (range_on lt track_on) * (short_on lt track_on) * (track_on lt track_off) * (track_off lt short_off) * (short_off lt done_on + 1n)
print settle_us track_us hold_us calibration_us track_n_skew_ns clocked_ua idle_na order_ok
.endc
.end
