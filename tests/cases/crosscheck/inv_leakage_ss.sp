zi_inv_1 static supply current before and after an input edge, ss
.lib cornerMOShv.lib mos_ss
.include zi_inv_1.spice
.temp 125

xinv a y vdd 0 zi_inv_1
vdd vdd 0 3.0
va a 0 pwl(0 0 10n 0 10.2n 3.0)
cload y 0 10f

.tran 10p 40n
.meas tran ilow avg i(vdd) from=2n to=9n
.meas tran ihigh avg i(vdd) from=30n to=40n
.end
