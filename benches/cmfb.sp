* kohdelay cmfb: phase margin of each common-mode loop at codes 0 and 31
* An AC current into the internal reference node of one kd_cmfb excites that
* loop alone. With H = v(vsense)/v(vref), the loop gain is L = H/(1-H).
.param trim_code = 0
.include benches/chain.spice

vsourcep srcp 0 1.05
vsourcen srcn 0 1.05

iinject1 0 xdut.xsection1.xcmfb_a.vref dc 0 ac 0
iinject2 0 xdut.xsection1.xcmfb_b.vref dc 0 ac 0
iinject3 0 xdut.xsection1.xcmfb_o.vref dc 0 ac 0
iinject4 0 xdut.xsection2.xcmfb_a.vref dc 0 ac 0
iinject5 0 xdut.xsection2.xcmfb_b.vref dc 0 ac 0
iinject6 0 xdut.xsection2.xcmfb_o.vref dc 0 ac 0
iinject7 0 xdut.xsection3.xcmfb_a.vref dc 0 ac 0
iinject8 0 xdut.xsection3.xcmfb_b.vref dc 0 ac 0
iinject9 0 xdut.xsection3.xcmfb_o.vref dc 0 ac 0

.control
set num_threads=1
foreach code 0 31
  alterparam trim_code = $code
  reset

  * section 1, node a
  alter iinject1 acmag = 1
  ac dec 20 100k 3g
  let h = v(xdut.xsection1.xcmfb_a.vsense)/v(xdut.xsection1.xcmfb_a.vref)
  let lmag = mag(h/(1-h))
  let lphase = cph(h/(1-h))*180/pi
  meas ac ugf when lmag=1 fall=1
  meas ac crossing_phase find lphase at=ugf
  let pm_deg = 180 + crossing_phase
  let ugf_mhz = ugf/1e6
  print pm_deg ugf_mhz
  alter iinject1 acmag = 0

  * section 1, node b
  alter iinject2 acmag = 1
  ac dec 20 100k 3g
  let h = v(xdut.xsection1.xcmfb_b.vsense)/v(xdut.xsection1.xcmfb_b.vref)
  let lmag = mag(h/(1-h))
  let lphase = cph(h/(1-h))*180/pi
  meas ac ugf when lmag=1 fall=1
  meas ac crossing_phase find lphase at=ugf
  let pm_deg = 180 + crossing_phase
  let ugf_mhz = ugf/1e6
  print pm_deg ugf_mhz
  alter iinject2 acmag = 0

  * section 1, node o
  alter iinject3 acmag = 1
  ac dec 20 100k 3g
  let h = v(xdut.xsection1.xcmfb_o.vsense)/v(xdut.xsection1.xcmfb_o.vref)
  let lmag = mag(h/(1-h))
  let lphase = cph(h/(1-h))*180/pi
  meas ac ugf when lmag=1 fall=1
  meas ac crossing_phase find lphase at=ugf
  let pm_deg = 180 + crossing_phase
  let ugf_mhz = ugf/1e6
  print pm_deg ugf_mhz
  alter iinject3 acmag = 0

  * section 2, node a
  alter iinject4 acmag = 1
  ac dec 20 100k 3g
  let h = v(xdut.xsection2.xcmfb_a.vsense)/v(xdut.xsection2.xcmfb_a.vref)
  let lmag = mag(h/(1-h))
  let lphase = cph(h/(1-h))*180/pi
  meas ac ugf when lmag=1 fall=1
  meas ac crossing_phase find lphase at=ugf
  let pm_deg = 180 + crossing_phase
  let ugf_mhz = ugf/1e6
  print pm_deg ugf_mhz
  alter iinject4 acmag = 0

  * section 2, node b
  alter iinject5 acmag = 1
  ac dec 20 100k 3g
  let h = v(xdut.xsection2.xcmfb_b.vsense)/v(xdut.xsection2.xcmfb_b.vref)
  let lmag = mag(h/(1-h))
  let lphase = cph(h/(1-h))*180/pi
  meas ac ugf when lmag=1 fall=1
  meas ac crossing_phase find lphase at=ugf
  let pm_deg = 180 + crossing_phase
  let ugf_mhz = ugf/1e6
  print pm_deg ugf_mhz
  alter iinject5 acmag = 0

  * section 2, node o
  alter iinject6 acmag = 1
  ac dec 20 100k 3g
  let h = v(xdut.xsection2.xcmfb_o.vsense)/v(xdut.xsection2.xcmfb_o.vref)
  let lmag = mag(h/(1-h))
  let lphase = cph(h/(1-h))*180/pi
  meas ac ugf when lmag=1 fall=1
  meas ac crossing_phase find lphase at=ugf
  let pm_deg = 180 + crossing_phase
  let ugf_mhz = ugf/1e6
  print pm_deg ugf_mhz
  alter iinject6 acmag = 0

  * section 3, node a
  alter iinject7 acmag = 1
  ac dec 20 100k 3g
  let h = v(xdut.xsection3.xcmfb_a.vsense)/v(xdut.xsection3.xcmfb_a.vref)
  let lmag = mag(h/(1-h))
  let lphase = cph(h/(1-h))*180/pi
  meas ac ugf when lmag=1 fall=1
  meas ac crossing_phase find lphase at=ugf
  let pm_deg = 180 + crossing_phase
  let ugf_mhz = ugf/1e6
  print pm_deg ugf_mhz
  alter iinject7 acmag = 0

  * section 3, node b
  alter iinject8 acmag = 1
  ac dec 20 100k 3g
  let h = v(xdut.xsection3.xcmfb_b.vsense)/v(xdut.xsection3.xcmfb_b.vref)
  let lmag = mag(h/(1-h))
  let lphase = cph(h/(1-h))*180/pi
  meas ac ugf when lmag=1 fall=1
  meas ac crossing_phase find lphase at=ugf
  let pm_deg = 180 + crossing_phase
  let ugf_mhz = ugf/1e6
  print pm_deg ugf_mhz
  alter iinject8 acmag = 0

  * section 3, node o
  alter iinject9 acmag = 1
  ac dec 20 100k 3g
  let h = v(xdut.xsection3.xcmfb_o.vsense)/v(xdut.xsection3.xcmfb_o.vref)
  let lmag = mag(h/(1-h))
  let lphase = cph(h/(1-h))*180/pi
  meas ac ugf when lmag=1 fall=1
  meas ac crossing_phase find lphase at=ugf
  let pm_deg = 180 + crossing_phase
  let ugf_mhz = ugf/1e6
  print pm_deg ugf_mhz
  alter iinject9 acmag = 0
end
.endc
.end
