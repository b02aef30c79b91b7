* kd_sf_in for the model, inputs at the reference as the chain drives them
vinp inp 0 dc 1.05 ac 0.5
vinn inn 0 dc 1.05 ac -0.5
xdut inp inn outp outn vbn vdd 0 kd_sf_in
