zi_inv_1 delay, transition and supply charge at 80 ps input slew into 30 fF, tt
.lib cornerMOShv.lib mos_tt
.include zi_inv_1.spice
.temp 25

xinv a y vdd 0 zi_inv_1
vdd vdd 0 3.3
* 80 ps from 20% to 80% is a full-swing ramp of 133.333 ps
va a 0 pulse(0 3.3 1n 133.333p 133.333p 4n 20n)
cload y 0 30f

.tran 1p 10n 0 2p

* delay at 50%
.meas tran tfall trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
.meas tran trise trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1

* transition from 20% to 80%
.meas tran sfall trig v(y) val=2.64 fall=1 targ v(y) val=0.66 fall=1
.meas tran srise trig v(y) val=0.66 rise=1 targ v(y) val=2.64 rise=1

* supply charge per edge, each window opening at its input ramp
.meas tran qfall integ i(vdd) from=1n to=5n
.meas tran qrise integ i(vdd) from=5.13333n to=10n
.end
