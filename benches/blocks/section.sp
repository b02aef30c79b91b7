* kohdelay section gains at both ends of the trim range
.param trim_code = 0
.include benches/chain.spice

vsourcep srcp 0 dc 1.05 ac 0.5
vsourcen srcn 0 dc 1.05 ac 0.5 180

.control
set num_threads=1
foreach code 0 31
  alterparam trim_code = $code
  reset
  ac lin 3 20meg 30meg
  let follower_in_db = db((v(xdut.s0p)-v(xdut.s0n))/(v(inp)-v(inn)))
  let section1_db = db((v(xdut.s1p)-v(xdut.s1n))/(v(xdut.s0p)-v(xdut.s0n)))
  let section2_db = db((v(xdut.s2p)-v(xdut.s2n))/(v(xdut.s1p)-v(xdut.s1n)))
  let section3_db = db((v(xdut.s3p)-v(xdut.s3n))/(v(xdut.s2p)-v(xdut.s2n)))
  let follower_out_db = db((v(outp)-v(outn))/(v(xdut.s3p)-v(xdut.s3n)))
  echo "code $code at 20, 25 and 30 MHz"
  print follower_in_db section1_db section2_db section3_db follower_out_db
end
.endc
.end
