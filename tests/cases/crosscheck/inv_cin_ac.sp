zi_inv_1 input capacitance along the dc transfer curve, tt
.lib cornerMOShv.lib mos_tt
.include zi_inv_1.spice
.temp 25

xinv a y vdd 0 zi_inv_1
vdd vdd 0 3.3
va a 0 dc 0 ac 1

.control
* y is left free, so at each bias it sits on the transfer curve and the ac current carries the miller charge
let k = 0
repeat 331
  let bias = k*0.01
  alter va dc = $&bias
  ac lin 1 100k 100k
  let c = -imag(i(va))/(2*pi*100k)
  echo "c$&k = $&c"
  echo "v$&k = $&bias"
  destroy all
  let k = k + 1
end
quit
.endc
.end
