* untrimmed output offset at full control and span, one sample
.include ../circuits/vga_top.spice

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k

* input at rest, AC drive for the gain points
vinp sp 0 dc 0.9 ac 0.5
vinn sn 0 dc 0.9 ac -0.5
rinp sp inp 100
rinn sn inn 100

vctl csrc 0 dc 1.3
rctl csrc vctrl 100
vrange rsrc 0 dc {vdd}
rrange rsrc range 1k
vspan spansrc 0 dc 0
rspan spansrc span 1k

* calibration inputs at idle
vshort shsrc 0 dc 0
rshort shsrc short 1k
vtrack trsrc 0 dc 0
rtrack trsrc track 1k
vtrackn tnsrc 0 dc {vdd}
rtrackn tnsrc track_n 1k
vsense sesrc 0 dc 0
rsense sesrc sense_en 1k

xdut inp inn vctrl range span enable short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1
op
let offset = v(voutp) - v(voutn)
set offset_v = "$&offset"
ac lin 1 5meg 5meg
let full = db(mag(v(voutp) - v(voutn)) / mag(v(inp) - v(inn)))
set full_db = "$&full"
alter vctl dc=0.3
ac lin 1 5meg 5meg
let least = db(mag(v(voutp) - v(voutn)) / mag(v(inp) - v(inn)))
let span = $full_db - least
let offset_mv = 1000 * $offset_v
let pass = (abs(offset_mv) le 40) and (span ge 20)
echo "offset_mv = $&offset_mv"
echo "span_db = $&span"
echo "pass = $&pass"

* control difference at the low end, and its offset from the nominal
op
let control_mv = 1000 * (v(xdut.v3) - v(xdut.v4))
echo "control_mv = $&control_mv"
set control_v = "$&control_mv"

* The nominal comes last because it turns the kit's mismatch off for the
* rest of the run.
alterparam mismatch_factor=0
reset
alter vctl dc=0.3
op
let control_offset_mv = $control_v - 1000 * (v(xdut.v3) - v(xdut.v4))
echo "control_offset_mv = $&control_offset_mv"
.endc
.end
