* supply current of the whole IP in power-down, with the sequencer's cells at transistor level
.include ../circuits/vga_ip.spice
.include ../circuits/vga_top.spice

* supply
vdd vdd 0 {vdd}

* The reference current has its own supply here, so that i(vdd) leaves its 10 uA out. It flows
* until 5 us and stops at 5.01 us.
vrefsupply refsupply 0 dc {vdd}
iiref refsupply iref pwl(0 10u 5u 10u 5.01u 0)
riref refsupply iref 10meg

* input at rest
vinp sp 0 dc 0.9
vinn sn 0 dc 0.9
rinp sp inp 100
rinn sn inn 100

vctl csrc 0 dc 0.8
rctl csrc vctrl 100
vrange rsrc 0 dc {vdd}
rrange rsrc range 1k
vspan spansrc 0 dc 0
rspan spansrc span 1k
vcal calsrc 0 dc 0
rcal calsrc cal 1k
vreset rnsrc 0 dc {vdd}
rreset rnsrc rst_n 1k

* enable falls at 0.3 us
venable ensrc 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
renable ensrc enable 1k

* 10 MHz clock throughout, with the sharp edges that the netlist without a clock tree needs
vclock cksrc 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rclock cksrc clk 100

xdut inp inn vctrl range span enable clk rst_n cal done voutp voutn iref vdd 0 vga_ip
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1
save i(vdd) i(vctl) voutp voutn iref done xdut.xchannel.xcal.ha xdut.xchannel.xcal.hb
tran 5n 7.5u

* supply current with the reference current flowing and with it stopped
meas tran with_reference avg i(vdd) from=4u to=5u
meas tran without_reference avg i(vdd) from=6.5u to=7.5u
let idd_iref_ua = -1e6 * with_reference
let idd_no_iref_ua = -1e6 * without_reference
let idd_ua = idd_iref_ua
if idd_no_iref_ua > idd_iref_ua
  let idd_ua = idd_no_iref_ua
end
echo "idd_ua = $&idd_ua"
echo "idd_iref_ua = $&idd_iref_ua"
echo "idd_no_iref_ua = $&idd_no_iref_ua"

* the first half of the first window against its second, a current still falling shows here
meas tran early avg i(vdd) from=4u to=4.5u
meas tran late avg i(vdd) from=4.5u to=5u
let idd_drift_ua = 1e6 * (early - late)
echo "idd_drift_ua = $&idd_drift_ua"

* pins while the IP runs, before enable falls
meas tran vctrl_running avg i(vctl) from=0.1u to=0.29u
meas tran iref_running avg v(iref) from=0.1u to=0.29u
let vctrl_pin_on_ua = -1e6 * vctrl_running
let iref_pin_on_mv = 1000 * iref_running
echo "vctrl_pin_on_ua = $&vctrl_pin_on_ua"
echo "iref_pin_on_mv = $&iref_pin_on_mv"

* pins and outputs while off
meas tran vctrl_current avg i(vctl) from=6.5u to=7.5u
meas tran iref_level avg v(iref) from=4u to=5u
meas tran outp_level avg v(voutp) from=6.5u to=7.5u
meas tran outn_level avg v(voutn) from=6.5u to=7.5u
meas tran hold_a find v(xdut.xchannel.xcal.ha) at=7.5u
meas tran hold_b find v(xdut.xchannel.xcal.hb) at=7.5u
meas tran done_level find v(done) at=7.5u
let vctrl_pin_na = -1e9 * vctrl_current
let iref_pin_mv = 1000 * iref_level
let outp_mv = 1000 * outp_level
let outn_mv = 1000 * outn_level
let hold_a_mv = 1000 * hold_a
let hold_b_mv = 1000 * hold_b
let done_mv = 1000 * done_level
echo "vctrl_pin_na = $&vctrl_pin_na"
echo "iref_pin_mv = $&iref_pin_mv"
echo "outp_mv = $&outp_mv"
echo "outn_mv = $&outn_mv"
echo "hold_a_mv = $&hold_a_mv"
echo "hold_b_mv = $&hold_b_mv"
echo "done_mv = $&done_mv"
.endc
.end
