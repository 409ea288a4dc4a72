zi_inv_1 on currents at full gate drive, tt
.lib cornerMOShv.lib mos_tt
.include zi_inv_1.spice
.temp 25

xinv a y vdd 0 zi_inv_1
vdd vdd 0 3.3
va a 0 0
* y follows a, so whichever transistor is on has the whole supply across it
ey y 0 a 0 1

.dc va 0 3.3 3.3
.meas dc ipmos find i(ey) at=0
.meas dc inmos find i(ey) at=3.3
.end
