rusage_multi: four analyses in one control block, `rusage all` after each
.include chain.inc
.control
set num_threads=1
op
rusage all
tran 1p 200p
rusage all
tran 1p 100p
rusage all
dc Vin 0 0.7 0.01
rusage all
.endc
.end
