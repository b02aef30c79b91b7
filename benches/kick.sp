* kohdelay kick: late common-mode ripple of every section node after a common-mode current kick
.include trim/codes.spice
.include benches/chain.spice

vsourcep srcp 0 1.05
vsourcen srcn 0 1.05

* 2 uA into both sides of every node for 20 ns at 1 us, 1 ns edges
.param kick = 2u
ikick1ap 0 xdut.xsection1.ap pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick1an 0 xdut.xsection1.an pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick1bp 0 xdut.xsection1.bp pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick1bn 0 xdut.xsection1.bn pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick1op 0 xdut.s1p pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick1on 0 xdut.s1n pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick2ap 0 xdut.xsection2.ap pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick2an 0 xdut.xsection2.an pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick2bp 0 xdut.xsection2.bp pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick2bn 0 xdut.xsection2.bn pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick2op 0 xdut.s2p pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick2on 0 xdut.s2n pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick3ap 0 xdut.xsection3.ap pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick3an 0 xdut.xsection3.an pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick3bp 0 xdut.xsection3.bp pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick3bn 0 xdut.xsection3.bn pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick3op 0 xdut.s3p pulse(0 {kick} 1u 1n 1n 19n 10u)
ikick3on 0 xdut.s3n pulse(0 {kick} 1u 1n 1n 19n 10u)

.control
set num_threads=1
save xdut.xsection1.ap xdut.xsection1.an xdut.xsection1.bp xdut.xsection1.bn xdut.s1p xdut.s1n
+ xdut.xsection2.ap xdut.xsection2.an xdut.xsection2.bp xdut.xsection2.bn xdut.s2p xdut.s2n
+ xdut.xsection3.ap xdut.xsection3.an xdut.xsection3.bp xdut.xsection3.bn xdut.s3p xdut.s3n
* The step stays at 0.2 ns at most. At 2 ns the integration damped a 110 MHz limit
* cycle of 19 mVpp down to 0.4 mVpp, so a ringing loop passed.
tran 0.1n 2u 0 0.2n

let cm1a = (v(xdut.xsection1.ap) + v(xdut.xsection1.an))/2
let cm1b = (v(xdut.xsection1.bp) + v(xdut.xsection1.bn))/2
let cm1o = (v(xdut.s1p) + v(xdut.s1n))/2
let cm2a = (v(xdut.xsection2.ap) + v(xdut.xsection2.an))/2
let cm2b = (v(xdut.xsection2.bp) + v(xdut.xsection2.bn))/2
let cm2o = (v(xdut.s2p) + v(xdut.s2n))/2
let cm3a = (v(xdut.xsection3.ap) + v(xdut.xsection3.an))/2
let cm3b = (v(xdut.xsection3.bp) + v(xdut.xsection3.bn))/2
let cm3o = (v(xdut.s3p) + v(xdut.s3n))/2

* A trace that has settled to the last bit reads exactly flat. Its ripple is then given
* as 1 uV, the voltage tolerance below which ngspice resolves nothing, so no figure reads
* 0. A measure that fails leaves its vector unset, and the line that uses it stops the run.
foreach node cm1a cm1b cm1o cm2a cm2b cm2o cm3a cm3b cm3o
  unlet cm_high_v cm_low_v
  meas tran cm_high_v max $node from=1.5u to=2u
  meas tran cm_low_v min $node from=1.5u to=2u
  let ripple = cm_high_v - cm_low_v
  if ripple < 1e-6
    let ripple = 1e-6
  end
  let cm_ripple_mv = ripple*1000
  echo "node $node"
  print cm_ripple_mv
end
.endc
.end
