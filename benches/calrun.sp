* whole IP: calibration after a reset release at 20 MHz, then a tone with the range toggled, sequencer in Icarus
.include ../circuits/vga_cal_seq_cosim.spice
.include ../circuits/vga_top.spice

* vga_ip with the sequencer's gate netlist in Icarus (circuits/vga_ip.spice holds the cells)
.subckt vga_ip_cosim inp inn vctrl range span enable clk rst_n cal done voutp voutn iref vdd vss
xsequencer clk rst_n enable cal range range_sel short track track_n sense_en done vdd vss vga_cal_seq_cosim
xchannel inp inn vctrl range_sel span short track track_n sense_en voutp voutn iref vdd vss vga_top
.ends vga_ip_cosim

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg

* 5 MHz input from 15 us, 100 mVpp differential from 100 Ohm per side
vinp sp 0 dc 0.9 sin(0.9 0.025 5meg 25u)
vinn sn 0 dc 0.9 sin(0.9 -0.025 5meg 25u)
rinp sp inp 100
rinn sn inn 100

vctl csrc 0 dc 1.3
rctl csrc vctrl 100

* Reset released at 0.2 us with enable high throughout, so the sequencer counts its wake time
* first. The clock is digital, rises at 25 ns and every 50 ns after, and stops at 24.5 us, after
* done, as the IP allows. The range pin is high only while the planted offset is sized, and low
* from 0.1 us to 24 us, so the calibration must select the high range itself.
vclock_rate rate 0 dc 1
aclock rate free_clk clock_source
.model clock_source d_osc cntl_array=[0 1] freq_array=[20meg 20meg] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p
vclock_run runsrc 0 pwl(0 {vdd} 24.5u {vdd} 24.501u 0)
abridge_run [runsrc] [run] clock_run
.model clock_run adc_bridge in_low={vdd/2} in_high={vdd/2}
agate [free_clk run] clk clock_gate
.model clock_gate d_and rise_delay=1p fall_delay=1p
vreset rnsrc 0 pwl(0 0 200n 0 201n {vdd})
rreset rnsrc rst_n 1k
venable ensrc 0 dc {vdd}
renable ensrc enable 1k
vcal calsrc 0 dc 0
rcal calsrc cal 1k
vrange rsrc 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 24u 0 24.001u {vdd} 28u {vdd} 28.001u 0)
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
* is low there), and libvvp runs once a process, so there can be no op of its own. The output
* has settled to 0.05 % by 20 ns and again by 30 ns, where the untrimmed window starts.
let step = @vmaxstep[dc]
stop when time > 20n
tran 1n 31u 0 $&step
let last = length(time) - 1
let response = (v(voutn)[last] - v(voutp)[last]) / 6u
let plant = 0.04 / response
alter iplant dc = $&plant
delete all
resume

let offset = v(voutp) - v(voutn)
meas tran untrimmed avg offset from=0.03u to=0.09u
meas tran done_at when v(done)=0.9 rise=1
meas tran residual avg offset from=24.5u to=25u
let untrimmed_mv = 1000 * untrimmed
let residual_mv = 1000 * residual
let calibration_us = 1e6 * (done_at - 200n)
echo "untrimmed_mv = $&untrimmed_mv"
echo "residual_mv = $&residual_mv"
echo "calibration_us = $&calibration_us"
write calrun.raw v(voutp) v(voutn) v(done) v(xdut.short) v(xdut.track) v(xdut.range_sel)
.endc
.end
