Zamtic common-mode search on the analog top at the sensor's reference pressure, for the code of the block runs
.include ../stimulus.sp
.param full=0.15
vpressure pressure 0 0
.csparam tran_step=5n tran_stop=20.5u tran_ceiling=5n
.include ../cm_search.sp

.control
resume
rusage time
echo "code $&cm_code" > search.txt
.endc
.end
