* kd_bias at the bench's trim code, for the model's block runs
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}

vsupply vdd 0 {vdd}
vreference vcm 0 1.05
vtrim0 trim0 0 {vdd*trim_bit0}
vtrim1 trim1 0 {vdd*trim_bit1}
vtrim2 trim2 0 {vdd*trim_bit2}
vtrim3 trim3 0 {vdd*trim_bit3}
vtrim4 trim4 0 {vdd*trim_bit4}
xbias trim0 trim1 trim2 trim3 trim4 vcm tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vbn vbp vdd 0 kd_bias
