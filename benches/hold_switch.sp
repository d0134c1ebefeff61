* hold switch charge at the track-to-hold edge, swept over the switch widths
.include ../circuits/vga_cal.spice

vdd vdd 0 {vdd}

* held voltage at balance from a half-size memory replica at 5 uA
xrep ref ref rs vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrr vdd rs 0 sky130_fd_pr__res_high_po w=0.69 l=20
iref ref 0 dc 5u

* The sense amplifier's output is a high-impedance node of about 30 fF, here a source held
* 0 to 0.2 V off the balance voltage behind 1 MOhm.
.param wn=1 wp=1 dummies=1 offset=0
eheld src 0 ref 0 1
vheld drive src dc {offset}
rsense drive x 1meg
cx x 0 30f

* edges from the sequencer's flop through 1 kOhm
.param e=1n
vtrack trsrc 0 pwl(0 {vdd} 200n {vdd} {200n+e} 0)
rtrack trsrc track 1k
vtrackn tnsrc 0 pwl(0 0 200n 0 {200n+e} {vdd})
rtrackn tnsrc track_n 1k
vdummyn dnsrc 0 pwl(0 0 200n 0 {200n+e} {dummies*vdd})
rdummyn dnsrc dummy_n 1k
vdummyp dpsrc 0 pwl(0 {vdd} 200n {vdd} {200n+e} {vdd-dummies*vdd})
rdummyp dpsrc dummy_p 1k

* switch, dummies and hold capacitor as in vga_cal
xtn x track h 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=2 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xtp x track_n h vdd sky130_fd_pr__pfet_01v8 w={wp} l=2 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xdn h dummy_n h 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdp h dummy_p h vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xch h vdd sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

.control
option num_threads=1
save h src

* The dummies stay off for the sweep, which balances the two switch halves alone, as the
* reference does.
alterparam dummies=0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let count = 0
foreach wn 0.5 0.75 1 1.5 2 3
  let crossing = 0
  let previous = 0
  let previous_wp = 0
  foreach wp 0.5 0.75 1 1.25 1.5 1.75 2 2.5 3 3.5 4 5 6 8 10 12 14
    alterparam wn = $wn
    alterparam wp = $wp
    reset
    tran 1n 600n 0 2n
    meas tran before find v(h) at=190n
    meas tran after find v(h) at=590n
    let step_mv = 1000 * (after - before)
    echo "sweep wn = $wn wp = $wp step_mv = $&step_mv"
    * the zero of the step, by linear interpolation between the widths around it
    if (crossing = 0) & (previous_wp > 0) & (previous * step_mv <= 0)
      let crossing = previous_wp - previous * ($wp - previous_wp) / (step_mv - previous)
    end
    let previous = step_mv
    let previous_wp = $wp
  end
  echo "zero wn = $wn wp = $&crossing"
  if crossing > 0
    let sx = sx + $wn
    let sy = sy + crossing
    let sxx = sxx + $wn * $wn
    let sxy = sxy + $wn * crossing
    let count = count + 1
  end
end

* least-squares line through the zeros
* At the slow corners the balance voltage leaves the pMOS half near threshold, so its channel
* charge is small and most widths find no zero inside the sweep.
if count > 1
  let slope = (count * sxy - sx * sy) / (count * sxx - sx * sx)
  let intercept = (sy - slope * sx) / count
  echo "fit wp = $&slope wn + $&intercept from $&count widths"
else
  echo "fit none, $&count widths with a zero"
end

* the block's own sizes, dummies included, over held voltages 0.27 V either side of balance
alterparam wn=1
alterparam wp=1
alterparam dummies=1
set low_step = 0
set high_step = 0
foreach offset -0.27 -0.135 0 0.135 0.27
  alterparam offset = $offset
  reset
  tran 1n 600n 0 2n
  meas tran before find v(h) at=190n
  meas tran after find v(h) at=590n
  let step_mv = 1000 * (after - before)
  echo "block offset = $offset held = $&before step_mv = $&step_mv"
  if $offset < -0.2
    set low_step = "$&step_mv"
  end
  if $offset > 0.2
    set high_step = "$&step_mv"
  end
end

* k, the step's share of the held voltage's departure from balance
let k_pct = 100 * ($high_step - $low_step) / 540
echo "block k_pct = $&k_pct"
.endc
.end
