* loop of ideal elements broken by a Tian probe, for the loop-gain measurement
.param gm1 = 1m r1 = 100k c1 = 1.59p gm2 = 1m r2 = 1k c2 = 0.8p g0 = 0.1m
.param r0 = 10k c0 = 1f rl = 1meg cl = 1f cm = 1e-21 rf = 1k cf = 1f

* probe from the driving side x to the driven side y
vprobe y x dc 0 ac 0
iprobe 0 y dc 0 ac 0

* outer loop: y, two gain stages, back into x
rl y 0 {rl}
cl y 0 {cl}
g1 n1 0 y 0 {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2 n2 0 n1 0 {gm2}
r2 n2 0 {r2}
c2 n2 0 {c2}
g0 x 0 n2 0 {g0}
r0 x 0 {r0}
c0 x 0 {c0}

* inner loop: a filtered copy of n1 fed back into x through cm
e1 f1 0 n1 0 1
rf f1 f2 {rf}
cf f2 0 {cf}
e2 nb 0 f2 0 1
cm nb x {cm}

.control
set num_threads=1
alter vprobe acmag = 1
ac dec 40 1k 10g
wrdata loop_v.txt v(x) v(y) i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 10g
wrdata loop_i.txt v(x) v(y) i(vprobe)
.endc
.end
