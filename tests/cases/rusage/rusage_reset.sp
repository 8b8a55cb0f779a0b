rusage_reset: the same four analyses, with a `reset` (a new circuit) after the first
.include chain.inc
.control
set num_threads=1
op
rusage all
alterparam dummy=1
reset
tran 1p 200p
rusage all
tran 1p 100p
rusage all
dc Vin 0 0.7 0.01
rusage all
.endc
.end
