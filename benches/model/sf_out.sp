* kd_sf_out for the model, inputs at the core common mode
ecm cm 0 vcm_core 0 1
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
xdut inp inn outp outn vbp vdd 0 kd_sf_out
