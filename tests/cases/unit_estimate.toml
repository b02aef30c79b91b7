# Estimated kd_ota unit and followers from before the block runs, kept as a fixed input for the sizing tests.
#
# A unit drives gm*vd into one output and -gm*vd into the other. gout_pct is its
# differential output conductance (one over the resistance from outp to outn) in % of gm,
# which is what it adds to a node in the half-circuit equations. cin_ff, cout_ff and
# cmfb_cin_ff are per side, to ground like the MIM, and cmfb_sense_kohm is one side's sense
# resistor. noise_factor F gives an output noise current of 4kT F gm, and hd3_dbc holds at
# an input of hd3_vppd. Follower noise is referred to the follower's own input.

[tt]
gm_us = 330
current_ua = 110
gout_pct = 1.5
noise_factor = 3.0
cin_ff = 30
cout_ff = 40
hd3_dbc = -45
hd3_vppd = 0.34
follower_in_gain = 0.95
follower_in_pole_mhz = 500
follower_in_noise_nv = 8
follower_out_gain = 0.94
follower_out_pole_mhz = 400
follower_out_noise_nv = 8
follower_out_cin_ff = 30
cmfb_sense_kohm = 200
cmfb_cin_ff = 20

[ss_cold]
gm_us = 330
current_ua = 110
gout_pct = 1.5
noise_factor = 3.0
cin_ff = 30
cout_ff = 40
hd3_dbc = -45
hd3_vppd = 0.34
follower_in_gain = 0.95
follower_in_pole_mhz = 500
follower_in_noise_nv = 8
follower_out_gain = 0.94
follower_out_pole_mhz = 400
follower_out_noise_nv = 8
follower_out_cin_ff = 30
cmfb_sense_kohm = 200
cmfb_cin_ff = 20

[ff_hot]
gm_us = 330
current_ua = 110
gout_pct = 1.5
noise_factor = 3.0
cin_ff = 30
cout_ff = 40
hd3_dbc = -45
hd3_vppd = 0.34
follower_in_gain = 0.95
follower_in_pole_mhz = 500
follower_in_noise_nv = 8
follower_out_gain = 0.94
follower_out_pole_mhz = 400
follower_out_noise_nv = 8
follower_out_cin_ff = 30
cmfb_sense_kohm = 200
cmfb_cin_ff = 20
