planted deck whose time step collapses, a ring of three inverters with a 1 fs time constant
* a deliberate test deck for the run pool's bound of time points: the ring
* swings every few femtoseconds, so its 1 ns transient takes over a million
* accepted points at the step that the truncation error allows
b1 n1 0 v = 1.2 - 0.6*tanh(20*(v(m3)-0.6))
r1 n1 m1 1
c1 m1 0 1f
b2 n2 0 v = 1.2 - 0.6*tanh(20*(v(m1)-0.6))
r2 n2 m2 1
c2 m2 0 1f
b3 n3 0 v = 1.2 - 0.6*tanh(20*(v(m2)-0.6))
r3 n3 m3 1
c3 m3 0 1f
.ic v(m1)=0 v(m2)=1.2 v(m3)=0

.control
set num_threads=1
tran 0.1n 1n 0 0.1n uic
echo "stalled end"
.endc

.end
