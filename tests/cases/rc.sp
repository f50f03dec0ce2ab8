rc charge for the raw file reader tests
* ----------------------------------------------------------------------
* rc.sp  1 us RC charge written as raw files
* ----------------------------------------------------------------------
V1 in 0 pulse(0 1 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
tran 10n 3u
write rc.raw v(out) i(v1)
set filetype=ascii
write rc_ascii.raw v(out) i(v1)
.endc
.end
