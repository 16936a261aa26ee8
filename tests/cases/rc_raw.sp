* rc raw-file check: binary and ascii copies of one run
v1 in 0 pulse(0 1 1n 0.1n 0.1n 5n 10n) ac 1
r1 in out 1k
c1 out 0 1p
.control
tran 10p 20n
write rc_binary.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_ascii.raw v(in) v(out) i(v1)
ac dec 5 1e6 1e10
write rc_ac_ascii.raw v(out)
set filetype=binary
write rc_ac_binary.raw v(out)
.endc
.end
