RC step in two runs for the waveform reader
.param rload=1k
vin a 0 pulse(0 1 0 30p 30p 200p 500p)
r1 a b {rload}
c1 b 0 100f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
echo "# written by ngspice -b rc_two_runs.sp in tests/cases" > rc_two_runs.txt
tran 10p 1n
wrdata rc_two_runs.txt v(a) v(b)
alterparam rload=2k
reset
tran 10p 1n
wrdata rc_two_runs.txt v(a) v(b)
quit
.endc
.end
