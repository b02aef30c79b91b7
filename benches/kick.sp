* kohdelay kick: late common-mode ripple of every CMFB node after a common-mode kick, with a tone
* Run by `python3 -m kohdelay.loopgain kick`, which puts its header, cells, chain and code
* above, a kick source on each side of every node that a kd_cmfb senses at @kicks, and the
* common mode of each such node at @saves and @vectors.

* 200 mVppd differential at 20 MHz through the 50 ohm sources
vsourcep srcp 0 dc 1.05 sin(1.05 0.05 20meg)
vsourcen srcn 0 dc 1.05 sin(1.05 -0.05 20meg)

* 2 uA into both sides of a node for 20 ns at 0.5 us, 1 ns edges
.param kick = 2u
@kicks

* KLU takes half the time of Sparse on the chain; the noise decks keep Sparse
.option klu

.control
set num_threads=1
@saves
* The step stays at 0.2 ns at most. At 2 ns the integration damped a 110 MHz limit
* cycle of 19 mVpp down to 0.4 mVpp, so a ringing loop passed.
tran 0.1n 1.5u 0 0.2n
@vectors
.endc
.end
