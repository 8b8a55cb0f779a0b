rusage_short: an analysis after the last `rusage all` (its count would be short)
.include chain.inc
.control
set num_threads=1
op
rusage all
tran 1p 200p
.endc
.end
