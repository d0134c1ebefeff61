* control references: bandgap and clamp loop margins, taps and start-up
.include ../circuits/vga_ctrl.spice
.include ../circuits/vga_bias.spice
.include ../circuits/vga_replica.spice
.include ../circuits/vga_out.spice
.include ../circuits/vga_cmfb.spice

* supply and reference, at their DC values for op and ac, ramped for tran
.param late=0
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iiref vdd iref dc 10u pwl(0 0 {1u + late*4u} 0 {1.1u + late*4u} 10u)
riref vdd iref 10meg
renable vdd enable 1k

vctl csrc 0 dc 0.6
rctl csrc vctrl 100

xbias iref enable nb nbias pbias en en_n vdd 0 vga_bias
xctrl vctrl v3 v4 vtop nbias pbias en en_n vdd 0 vga_ctrl
xrep vtop nbias pbias en en_n vdd 0 vga_replica

* the core and output stage load v3, v4 and vtop as in the channel
xcore vdd vdd v3 v4 outa outb nb vdd 0 vga_core
xout outa outb voutp voutn mid cmc range en en_n vdd 0 vga_out
xcmfb mid cmc nbias en en_n vdd 0 vga_cmfb
vrange rsrc 0 dc {vdd}
rrange rsrc range 1k
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

* Middlebrook double injection, measurement only. Each break sits across a resistor that
* carries no DC current: bge to bgg in the bandgap loop, gate to cg in the clamp loop.
vbg xctrl.bgg xctrl.bge dc 0 ac 0
ibg 0 xctrl.bgg dc 0 ac 0
vcl xctrl.cg xctrl.gate dc 0 ac 0
icl 0 xctrl.cg dc 0 ac 0

.csparam mismatch_sample = {MC_MM_SWITCH}

.control
option num_threads=1
save xctrl.ref xctrl.cref xctrl.half xctrl.bge xctrl.bgg xctrl.gate xctrl.cg i(vbg) i(vcl)

* taps
op
let ref_mv = 1000 * v(xctrl.ref)
let cref_mv = 1000 * v(xctrl.cref)
let v0_mv = 2 * ref_mv
let clamp_point_mv = 2 * cref_mv
set ref_dc = "$&v(xctrl.ref)"
echo "ref_mv = $&ref_mv"
echo "cref_mv = $&cref_mv"
echo "v0_mv = $&v0_mv"
echo "clamp_point_mv = $&clamp_point_mv"

* A mismatch sample is run for the spread of the taps alone, so it stops here.
if mismatch_sample = 1
  quit
end

* bandgap loop
alter vbg ac = 1
ac dec 40 10 1g
let tv = -v(xctrl.bge) / v(xctrl.bgg)
alter vbg ac = 0
alter ibg ac = 1
ac dec 40 10 1g
let ix = i(vbg)
let ti = ix / (1 - ix)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loopdb = db(loop)
let loopph = cph(loop) * 180 / pi
meas ac unity when loopdb = 0 cross = 1
meas ac phase find loopph at = unity
let bandgap_margin_deg = 180 + phase
let bandgap_unity_mhz = unity / 1e6
echo "bandgap_margin_deg = $&bandgap_margin_deg"
echo "bandgap_unity_mhz = $&bandgap_unity_mhz"
alter ibg ac = 0

* clamp loop at vctrl = 0, where the clamp holds half
alter vctl dc = 0
alter vcl ac = 1
ac dec 40 10 1g
let tv = -v(xctrl.gate) / v(xctrl.cg)
alter vcl ac = 0
alter icl ac = 1
ac dec 40 10 1g
let ix = i(vcl)
let ti = ix / (1 - ix)
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loopdb = db(loop)
let loopph = cph(loop) * 180 / pi
meas ac unity when loopdb = 0 cross = 1
meas ac phase find loopph at = unity
let clamp_margin_deg = 180 + phase
let clamp_unity_mhz = unity / 1e6
echo "clamp_margin_deg = $&clamp_margin_deg"
echo "clamp_unity_mhz = $&clamp_unity_mhz"
alter icl ac = 0
op
let clamp_half_mv = 1000 * v(xctrl.half)
echo "clamp_half_mv = $&clamp_half_mv"
alter vctl dc = 0.6

* start-up, iref on time and late, settled within 1 % of the DC tap
foreach delay 0 1
  alterparam late=$delay
  reset
  tran 5n 20u uic
  let band = abs(v(xctrl.ref) - $ref_dc) gt 0.01 * $ref_dc
  let last = vecmax(time * band)
  let settle = 1e6 * last - 1.1 - 4 * $delay
  if $delay = 0
    echo "startup_us = $&settle"
  else
    echo "startup_late_us = $&settle"
  end
end

* start-up with 3 mV of adverse amplifier offset, which holds bge up while the PNPs barely conduct
alterparam late=0
reset
* delvto already holds the corner's threshold shift, so the offset is added to it
let shifted = @m.xctrl.xma1.msky130_fd_pr__nfet_01v8_lvt[delvto] + 0.003
alter @m.xctrl.xma1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shifted
let shifted = @m.xctrl.xma3.msky130_fd_pr__nfet_01v8_lvt[delvto] + 0.003
alter @m.xctrl.xma3.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shifted
tran 5n 20u uic
let final = v(xctrl.ref)[length(v(xctrl.ref)) - 1]
let band = abs(v(xctrl.ref) - final) gt 0.01 * final
let last = vecmax(time * band)
let startup_offset_us = 1e6 * last - 1.1
let ref_offset_mv = 1000 * final
echo "startup_offset_us = $&startup_offset_us"
echo "ref_offset_mv = $&ref_offset_mv"

* taps at both ends of the temperature range, offset alters undone by the reparse
reset
option temp = -20
op
let ref_cold_mv = 1000 * v(xctrl.ref)
let cref_cold_mv = 1000 * v(xctrl.cref)
echo "ref_cold_mv = $&ref_cold_mv"
echo "cref_cold_mv = $&cref_cold_mv"
option temp = 85
op
let ref_hot_mv = 1000 * v(xctrl.ref)
let cref_hot_mv = 1000 * v(xctrl.cref)
echo "ref_hot_mv = $&ref_hot_mv"
echo "cref_hot_mv = $&cref_hot_mv"
.endc
.end
