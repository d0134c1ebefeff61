* whole IP with the sequencer as transistor-level cells: calibration after a reset release at 20 MHz, then a tone with the range toggled
.include ../circuits/vga_ip.spice
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

* 5 MHz input from 15 us, 100 mVpp differential from 100 Ohm per side
vinp sp 0 dc 0.9 sin(0.9 0.025 5meg 25u)
vinn sn 0 dc 0.9 sin(0.9 -0.025 5meg 25u)
rinp sp inp 100
rinn sn inn 100

vctl csrc 0 dc 1.3
rctl csrc vctrl 100

* Reset released at 0.2 us; the clock runs from the start and stops at 24.5 us, after done,
* as the IP allows. The synthesised netlist has no clock tree, so its clock edges are 100 ps
* to avoid a race between its flops. The range pin is high only for the operating point that
* sizes the planted offset, and low from 0.1 us to 24 us, so the calibration must select the
* high range itself.
vclock pclk 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
bclock cksrc 0 v = time < 24.5u ? v(pclk) : 0
rclock cksrc clk 100
vreset rnsrc 0 pwl(0 0 200n 0 201n {vdd})
rreset rnsrc rst_n 1k
vcal calsrc 0 dc 0
rcal calsrc cal 1k
vrange rsrc 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 24u 0 24.001u {vdd} 28u {vdd} 28.001u 0)
rrange rsrc range 1k
vspan spansrc 0 dc 0
rspan spansrc span 1k

xdut inp inn vctrl range span enable clk rst_n cal done voutp voutn iref vdd 0 vga_ip
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

* planted offset, a current from voutp to voutn
iplant voutp voutn dc 0

* maximum time step, read back after the operating point
.param maxstep=1n
vmaxstep maxstep 0 dc {maxstep}

.control
option num_threads=1

* current for 40 mV at this corner, high range, with the IP held in reset
alter iplant dc = 10u
op
let response = (v(voutn) - v(voutp)) / 10u
let plant = 0.04 / response
let step = v(maxstep)
alter iplant dc = $&plant

* A 5 ns maximum step let the typed counter skip a count at ff_cold. The 1 ns step agrees with
* 0.5 ns at tt and ff_cold (make calrun-step).
tran 1n 31u 0 $&step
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
