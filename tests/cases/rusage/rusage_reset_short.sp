rusage_reset_short: a `reset` with no `rusage all` before it (the first circuit's count is lost)
.include chain.inc
.control
set num_threads=1
op
alterparam dummy=1
reset
tran 1p 200p
rusage all
.endc
.end
