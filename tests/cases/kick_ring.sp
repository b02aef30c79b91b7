* a ringing node and a driven node that settles, each kicked with 2 uA for 20 ns at 0.5 us
* tank at 110 MHz with Q 350, so its ringing decays over 1 us
ltank ring 0 2.093u
ctank ring 0 1p
rtank ring 0 507k
* RC node with a 1 ns time constant
rnode settled 0 1k
cnode settled 0 1p

* the steady ripple that the tone's even-order products leave, 2.5 mVpp
idrive 0 settled sin(0 2u 40meg)

ikickr 0 ring pulse(0 2u 0.5u 1n 1n 19n 10u)
ikicks 0 settled pulse(0 2u 0.5u 1n 1n 19n 10u)

.control
set num_threads=1
tran 0.1n 1.5u 0 0.2n
wrdata kick_ring.txt v(ring) v(settled)
.endc
.end
