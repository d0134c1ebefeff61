* vga_cal_seq as typed from the flow's netlist, clocked at 20 MHz through a reset release, then powered down

vdd vdd 0 {vdd}

* The first run calibrates (mode 0), the second holds the sequencer in reset with enable low (mode 1).
vmode mode 0 dc 0

* The netlist is the synthesised one, with no clock tree and no hold buffers, so the clock edges
* must be sharp. With 1 ns edges the counter's short paths raced through its flops and it skipped counts.
vclock pclk 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
vclock_slow pclk_slow 0 pulse(0 {vdd} 25n 100p 100p 49.9n 100n)

* In the first run the clock stops low after done, so the last microsecond reads the idle current.
* In the second it runs at 20 MHz, then at 10 MHz from 4 us, then at 20 MHz again with enable high
* from 8 us, the ungated case.
bclk clk 0 v = v(mode) < 0.5 ? (time < 24.01u ? v(pclk) : 0) : (time < 4.01u || time > 8.01u ? v(pclk) : v(pclk_slow))
vreset_run rnsrc 0 pwl(0 0 200n 0 201n {vdd})
breset rst_n 0 v = v(mode) < 0.5 ? v(rnsrc) : 0
venable_run ensrc 0 pwl(0 0 8u 0 8.0001u {vdd})
benable enable 0 v = v(mode) < 0.5 ? {vdd} : v(ensrc)
vcal cal 0 0
vrange range 0 0

xseq clk rst_n enable cal range range_sel short track track_n sense_en busy done vdd 0 vga_cal_seq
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

* calibration after the release of rst_n
* The gated clock inside has slow edges and no breakpoint of its own, and a 5 ns maximum step
* lost 15 periods of the wake count, so the step is 1 ns.
tran 5n 25.5u 0 1n
meas tran range_on when v(range_sel)=0.9 rise=1
meas tran wake_off when v(track)=0.9 fall=1
meas tran short_on when v(short)=0.9 rise=1
meas tran track_on when v(track)=0.9 rise=1
meas tran track_n_off when v(track_n)=0.9 fall=1
meas tran track_off when v(track)=0.9 fall=2
meas tran short_off when v(short)=0.9 fall=1
meas tran done_on when v(done)=0.9 rise=1
meas tran clocked_current avg i(vdd) from=3u to=22u
meas tran idle_current avg i(vdd) from=24.5u to=25.5u
let wake_us = (wake_off - range_on) * 1e6
let settle_us = (track_on - short_on) * 1e6
let track_us = (track_off - track_on) * 1e6
let hold_us = (short_off - track_off) * 1e6
let calibration_us = (done_on - 200n) * 1e6
let track_n_skew_ns = (track_n_off - track_on) * 1e9
let clocked_ua = -clocked_current * 1e6
let idle_na = -idle_current * 1e9
let order_ok = (range_on lt wake_off) * (wake_off lt short_on + 1n) * (short_on lt track_on) * (track_on lt track_off) * (track_off lt short_off) * (short_off lt done_on + 1n)
print wake_us settle_us track_us hold_us calibration_us track_n_skew_ns clocked_ua idle_na order_ok

* held in reset with enable low and the clock running, then with enable high
alter vmode dc = 1
tran 5n 12u 0 1n
meas tran gated_fast_current avg i(vdd) from=1u to=4u
meas tran gated_slow_current avg i(vdd) from=5u to=8u
meas tran ungated_current avg i(vdd) from=9u to=12u
meas tran reset_track min v(track) from=0.1u to=12u
let powerdown_20mhz_na = -gated_fast_current * 1e9
let powerdown_10mhz_na = -gated_slow_current * 1e9
let reset_clocked_ua = -ungated_current * 1e6
let reset_track_v = reset_track
print powerdown_20mhz_na powerdown_10mhz_na reset_clocked_ua reset_track_v
.endc
.end
