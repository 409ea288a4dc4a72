zi_inv_1 charge moved onto its own output in a switching cycle, tt
.lib cornerMOShv.lib mos_tt
.include zi_inv_1.spice
.temp 25

xinv a y vdd 0 zi_inv_1
vdd vdd 0 3.3
va a 0 dc 3.3 ac 1 180
vy y 0 dc 0 ac 1

.control
* a and y move in antiphase from (3.3, 0) to (0, 3.3), so the gate-drain capacitance sees the
* double swing of a real edge; the integral of c over v is the charge the pull-up must deliver
let k = 0
repeat 331
  let bias = k*0.01
  let drive = 3.3 - bias
  alter vy dc = $&bias
  alter va dc = $&drive
  ac lin 1 100k 100k
  let c = -imag(i(vy))/(2*pi*100k)
  echo "c$&k = $&c"
  echo "v$&k = $&bias"
  destroy all
  let k = k + 1
end
quit
.endc
.end
