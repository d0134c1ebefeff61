* first-order RC for the raw reader and bandwidth tests
v1 in 0 dc 0 ac 1 pulse(0 1 10n 1n 1n 1 2)
r1 in out 1k
c1 out 0 3.978873577p
.control
option num_threads=1
ac dec 50 1e6 1e10
write rc_ac_binary.raw v(out)
set filetype=ascii
write rc_ac_ascii.raw v(out)
set filetype=binary
tran 0.1n 100n
write rc_tran_binary.raw v(out) v(in)
.endc
.end
