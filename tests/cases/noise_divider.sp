* three 1 kohm resistors as source, series and shunt, named like the chain's blocks
.subckt stage a b
rpart a b 1k
.ends

.subckt chain inp outp
xinput inp outp stage
xoutput outp 0 stage
.ends

vsourcep src 0 dc 0 ac 1
rsourcep src inp 1k
xdut inp outp chain

.control
noise v(outp) vsourcep lin 1 25meg 25meg 1
setplot noise1
set filetype=ascii
write breakdown.raw
.endc
.end
