* track loop gain of the offset calibration at balance and at both ends of the correction range, high range, full control
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

* input at rest
vinp sp 0 dc 0.9 ac 0
vinn sn 0 dc 0.9 ac 0
rinp sp inp 100
rinn sn inn 100

vctl csrc 0 dc 1.3
rctl csrc vctrl 100
vrange rsrc 0 dc {vdd}
rrange rsrc range 1k
vspan spansrc 0 dc 0
rspan spansrc span 1k

* short, sense and track held on, or all off for sizing the planted offset
.param cal=1
vshort shsrc 0 dc {cal*vdd}
rshort shsrc short 1k
vtrack trsrc 0 dc {cal*vdd}
rtrack trsrc track 1k
vtrackn tnsrc 0 dc {(1-cal)*vdd}
rtrackn tnsrc track_n 1k
vsense sesrc 0 dc {cal*vdd}
rsense sesrc sense_en 1k

xdut inp inn vctrl range span enable short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

* planted offset, a current from voutp to voutn
iplant voutp voutn dc 0

* Differential voltage injection, measurement only. Each source sits across a gate resistor
* between a hold node and its memory gate, which draws no current, so the voltage ratio alone
* is the loop gain; the 0 V sources close the DC loop for the operating point.
vinja xdut.xcal.ga xdut.xcal.ha dc 0 ac 0.5
vinjb xdut.xcal.gb xdut.xcal.hb dc 0 ac -0.5

* The sense outputs' own common-mode loop breaks in the same way, across the resistors that
* lead oa and ob to its sense pairs, with a common-mode injection.
vcma xdut.xcal.ca xdut.xcal.oa dc 0 ac 0
vcmb xdut.xcal.cb xdut.xcal.ob dc 0 ac 0

.control
option num_threads=1
save xdut.xcal.ha xdut.xcal.hb xdut.xcal.ga xdut.xcal.gb xdut.xcal.oa xdut.xcal.ob xdut.xcal.ca xdut.xcal.cb
save inp inn xdut.v1 xdut.v2 voutp voutn

* current for 40 mV from the output's response at this corner, phases off
alterparam cal = 0
reset
alter iplant dc = 10u
op
let response = (v(voutn) - v(voutp)) / 10u
let unit = 0.04 / response
set unit = "$&unit"
alterparam cal = 1
reset

* Both loops at balance (case 0) and with +40 mV (case 1) and -40 mV (case 2) planted, where the
* memory devices sit at the ends of their range. Each case measures into its own names, so a
* failed measure stops the run instead of leaving an earlier value. With an offset planted the
* two halves of the loop differ, and the differential ratio at 10 Hz then reads far under the
* suppression that the operating point shows (offset_mv_case against 40 mV).
set phase_worst = 1000
set cm_worst = 1000
foreach case 0 1 2
  let plant = (($case eq 1) - ($case eq 2)) * $unit
  alter iplant dc = $&plant
  op
  let offset_mv = 1000 * (v(voutp) - v(voutn))
  echo "offset_mv_case_$case = $&offset_mv"
  echo "hold_a_case_$case = $&v(xdut.xcal.ha)"
  echo "hold_b_case_$case = $&v(xdut.xcal.hb)"

  * track loop
  alter vinja ac = 0.5
  alter vinjb ac = -0.5
  alter vcma ac = 0
  alter vcmb ac = 0
  ac dec 40 10 1g
  let loop = -(v(xdut.xcal.ha) - v(xdut.xcal.hb)) / (v(xdut.xcal.ga) - v(xdut.xcal.gb))
  let loopdb = db(loop)
  let loopph = cph(loop) * 180 / pi
  meas ac unity_$case when loopdb = 0 cross = 1
  meas ac phase_$case find loopph at = unity_$case
  meas ac gain_$case find loopdb at = 10
  let margin = 180 + phase_$case
  let unity_khz = unity_$case / 1e3
  let dc_gain_db = gain_$case
  echo "phase_margin_case_$case = $&margin"
  echo "unity_khz_case_$case = $&unity_khz"
  echo "dc_gain_db_case_$case = $&dc_gain_db"
  if margin < $phase_worst
    set phase_worst = "$&margin"
  end

  * common-mode loop of the sense outputs
  alter vinja ac = 0
  alter vinjb ac = 0
  alter vcma ac = 0.5
  alter vcmb ac = 0.5
  ac dec 40 10 1g
  let cmloop = -(v(xdut.xcal.oa) + v(xdut.xcal.ob)) / (v(xdut.xcal.ca) + v(xdut.xcal.cb))
  let cmdb = db(cmloop)
  let cmph = cph(cmloop) * 180 / pi
  meas ac cm_unity_$case when cmdb = 0 cross = 1
  meas ac cm_phase_$case find cmph at = cm_unity_$case
  let cm_margin = 180 + cm_phase_$case
  echo "cm_margin_case_$case = $&cm_margin"
  if cm_margin < $cm_worst
    set cm_worst = "$&cm_margin"
  end
end
echo "phase_margin_deg = $phase_worst"
echo "cm_margin_deg = $cm_worst"

* share of a 10 MHz differential input tone that gets past the input short
alter vinja ac = 0
alter vinjb ac = 0
alter vcma ac = 0
alter vcmb ac = 0
alter iplant dc = 0
alter vinp ac = 0.5
alter vinn ac = -0.5
ac lin 1 10meg 10meg
let share = 100 * mag(v(xdut.v1) - v(xdut.v2)) / mag(v(inp) - v(inn))
echo "short_share_pct = $&share"
.endc
.end
