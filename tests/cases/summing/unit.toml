# kd_ota unit and follower figures used by kohdelay.synth, one table per corner.
# kd_ota figures from bench ota (code 14, bench tail bias), follower figures from benches
# sf_in and sf_out, all on the schematic at each corner. Follower noise and the CMFB
# capacitance are still estimates.
#
# A unit drives gm*vd into one output and -gm*vd into the other. gout_pct is its
# differential output conductance (one over the resistance from outp to outn) in % of gm
# (half the per-side figure that bench ota prints), which is what it adds to a node in
# the half-circuit equations. It is negative where the unit's cross-coupled input finger
# more than cancels its drain conductance. cin_ff, cout_ff and cmfb_cin_ff are per side,
# to ground like the MIM, and cmfb_sense_kohm is one side's sense resistor. noise_factor F
# gives an output noise current of 4kT F gm, and hd3_dbc holds at an input of hd3_vppd.
# Follower noise is referred to the follower's own input.

[tt]
gm_us = 127.0
current_ua = 108.8
gout_pct = -0.41
noise_factor = 2.18
cin_ff = 134.1
cout_ff = 58.0
hd3_dbc = -45.5
hd3_vppd = 0.34
follower_in_gain = 0.979
follower_in_pole_mhz = 407
follower_in_noise_nv = 8
follower_out_gain = 0.945
follower_out_pole_mhz = 373
follower_out_noise_nv = 8
follower_out_cin_ff = 129
cmfb_sense_kohm = 240
cmfb_cin_ff = 20

[ss_cold]
gm_us = 137.9
current_ua = 108.0
gout_pct = -0.30
noise_factor = 2.05
cin_ff = 126.4
cout_ff = 82.4
hd3_dbc = -44.6
hd3_vppd = 0.34
follower_in_gain = 0.981
follower_in_pole_mhz = 502
follower_in_noise_nv = 8
follower_out_gain = 0.947
follower_out_pole_mhz = 398
follower_out_noise_nv = 8
follower_out_cin_ff = 107
cmfb_sense_kohm = 240
cmfb_cin_ff = 20

[ff_hot]
gm_us = 119.5
current_ua = 109.3
gout_pct = 1.14
noise_factor = 2.34
cin_ff = 141.8
cout_ff = 60.4
hd3_dbc = -45.9
hd3_vppd = 0.34
follower_in_gain = 0.976
follower_in_pole_mhz = 354
follower_in_noise_nv = 8
follower_out_gain = 0.944
follower_out_pole_mhz = 370
follower_out_noise_nv = 8
follower_out_cin_ff = 144
cmfb_sense_kohm = 240
cmfb_cin_ff = 20
