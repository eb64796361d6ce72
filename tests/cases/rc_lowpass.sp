rc lowpass with a known pole for the raw file reader
v1 in 0 dc 0 ac 1 sin(0 1 1k)
r1 in out 1k
c1 out 0 159.154943n
.control
set appendwrite
set filetype=binary
ac dec 20 10 100k
write rc_binary.raw
set filetype=ascii
write rc_ascii.raw
tran 10u 4m
write rc_ascii.raw
set filetype=binary
write rc_binary.raw
.endc
.end
