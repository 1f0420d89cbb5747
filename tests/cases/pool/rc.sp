planted deck of one rc low pass at a fixed step of 1 ns for 10 us
* a deliberate test deck for the run pool's bound of time points
.param tstep=1n
.csparam tstep={tstep}
.csparam tstop={10u}
v1 a 0 sin(0 1 1e6)
r1 a b 1k
c1 b 0 1n

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
let rows = length(time)
echo "rows = $&rows"
echo "rc end"
.endc

.end
