* two dividers standing in for the control interface's V3 and V4
vctl vctrl 0 dc 0
r1 vctrl v3 1k
r2 v3 0 1k
r3 vctrl v4 3k
r4 v4 0 1k
.control
option num_threads=1
set filetype=ascii
dc vctl 0 1.8 0.1
write control_ascii.raw v(vctrl) v(v3) v(v4)
write control_short.raw v(vctrl) v(v3)
.endc
.end
