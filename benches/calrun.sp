* whole IP: calibration after a reset release and after a wake from power-down at 20 MHz, each followed by a tone with the range toggled, sequencer in Icarus
.include ../circuits/vga_cal_seq_cosim.spice
.include ../circuits/vga_top.spice

* vga_ip with the sequencer's gate netlist in Icarus (circuits/vga_ip.spice holds the cells)
.subckt vga_ip_cosim inp inn vctrl range span enable clk rst_n cal done voutp voutn iref vdd vss
xsequencer clk rst_n enable cal range range_sel short track track_n sense_en done vdd vss vga_cal_seq_cosim
xchannel inp inn vctrl range_sel span enable short track track_n sense_en voutp voutn iref vdd vss vga_top
.ends vga_ip_cosim

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg

* 5 MHz, 100 mVpp differential from 100 Ohm per side, after each calibration only: from 25 to
* 29.5 us and from 58 us
binp sp 0 v = 0.9 + 0.025 * sin(2 * pi * 5meg * time) * ((time > 25u && time < 29.5u) || time > 58u)
binn sn 0 v = 0.9 - 0.025 * sin(2 * pi * 5meg * time) * ((time > 25u && time < 29.5u) || time > 58u)
rinp sp inp 100
rinn sn inn 100

vctl csrc 0 dc 1.3
rctl csrc vctrl 100

* Timing, at 20 MHz:
*   0.2 us   rst_n released with enable high: 200 periods of wake count, then the calibration
*   24 us    clock stopped after done, as the IP allows
*   29.5 us  enable falls, power-down with the clock stopped
*   32 us    clock restarted, two periods and more before the rising enable
*   33 us    enable rises: wake count, then the calibration afresh
*   57 us    clock stopped after done
* The range pin is high only while the planted offset is sized and from shortly after each done
* (24 us and 57 us) until the tone's low-range window, so each calibration must select the high
* range itself, and each residual is read in the high range.
vclock_rate rate 0 dc 1
aclock rate free_clk clock_source
.model clock_source d_osc cntl_array=[0 1] freq_array=[20meg 20meg] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p
vclock_run runsrc 0 pwl(0 {vdd} 24u {vdd} 24.001u 0 32u 0 32.001u {vdd} 57u {vdd} 57.001u 0)
abridge_run [runsrc] [run] clock_run
.model clock_run adc_bridge in_low={vdd/2} in_high={vdd/2}
agate [free_clk run] clk clock_gate
.model clock_gate d_and rise_delay=1p fall_delay=1p
vreset rnsrc 0 pwl(0 0 200n 0 201n {vdd})
rreset rnsrc rst_n 1k
venable ensrc 0 pwl(0 {vdd} 29.5u {vdd} 29.501u 0 33u 0 33.001u {vdd})
renable ensrc enable 1k
vcal calsrc 0 dc 0
rcal calsrc cal 1k
vrange rsrc 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 24u 0 24.001u {vdd} 27.2u {vdd} 27.201u 0
+ 57u 0 57.001u {vdd} 60.2u {vdd} 60.201u 0)
rrange rsrc range 1k
vspan spansrc 0 dc 0
rspan spansrc span 1k

xdut inp inn vctrl range span enable clk rst_n cal done voutp voutn iref vdd 0 vga_ip_cosim
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

* planted offset, a current from voutp to voutn, 6 uA (about 40 mV at tt) until it is sized
iplant voutp voutn dc 6u

* maximum time step
.param maxstep=1n
vmaxstep maxstep 0 dc {maxstep}

.control
option num_threads=1
* ngspice lowers trtol from 7 to 1 in any circuit with an A device. We keep 7, as in the
* cells form, so that both take the same analog steps.
set xtrtol=7

* The planted current is sized for 40 mV from the run itself at 20 ns, with the IP held in reset
* and the high range selected, and the run goes on with it. The logic's outputs reach the channel
* only from the first time step (d_cosim holds them at 0 in the operating point, so range_sel
* is low there), and libvvp runs once a process, so there can be no op of its own.
let step = @vmaxstep[dc]
stop when time > 20n
tran 1n 62u 0 $&step
let last = length(time) - 1
let response = (v(voutn)[last] - v(voutp)[last]) / 6u
let plant = 0.04 / response
alter iplant dc = $&plant
delete all
resume

* untrimmed offset late in the first wake count, with both memory devices off
let offset = v(voutp) - v(voutn)
meas tran untrimmed avg offset from=9.5u to=10u
let untrimmed_mv = 1000 * untrimmed
echo "untrimmed_mv = $&untrimmed_mv"

* release of rst_n
meas tran done_at when v(done)=0.9 rise=1
meas tran residual avg offset from=24.5u to=25u
let residual_mv = 1000 * residual
let calibration_us = 1e6 * (done_at - 200n)
echo "residual_mv = $&residual_mv"
echo "calibration_us = $&calibration_us"

* power-down: done must have fallen
meas tran done_off find v(done) at=31u
let done_off_mv = 1000 * done_off
echo "done_off_mv = $&done_off_mv"

* rising enable
meas tran wake_done_at when v(done)=0.9 rise=2
meas tran wake_residual avg offset from=57.5u to=58u
let wake_residual_mv = 1000 * wake_residual
let wake_to_done_us = 1e6 * (wake_done_at - 33u)
echo "wake_residual_mv = $&wake_residual_mv"
echo "wake_to_done_us = $&wake_to_done_us"
write calrun.raw v(voutp) v(voutn) v(done) v(xdut.short) v(xdut.track) v(xdut.range_sel)
.endc
.end
