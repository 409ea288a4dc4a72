zi_dicetspc_1 setup of a falling D against the rising CLK, 300 ps data slew, 20 ps clock slew, 2 fF, tt
.lib cornerMOShv.lib mos_tt
.include zi_dicetspc_1.spice
.temp 25

xff d clk q vdd 0 zi_dicetspc_1
vdd vdd 0 3.3
* the rising edge at 1 ns stores 1 from D high; the one whose 50% point is at 4.016667 ns captures D
* after its fall. 20 ps from 20% to 80% is a full-swing ramp of 33.333 ps, 300 ps one of 500 ps
vclk clk 0 pwl(0 0 1n 0 1.033333n 3.3 2n 3.3 2.033333n 0 4n 0 4.033333n 3.3)
vd d 0 pwl(0 3.3 2.5n 3.3 3n 0)
cload q 0 2f

.control
* lead is the time from D at 50% to CLK at 50%, in ps; the first run is the unhurried delay
foreach lead 1200 90 85 80 75 70 65 60 55 50 45 40 35 30 25 20 15
  let start = 4.016667e-9 - $lead*1e-12 - 250e-12
  let stop = start + 500e-12
  alter @vd[pwl] = [ 0 3.3 $&start 3.3 $&stop 0 ]
  tran 2p 6n 0 10p
  meas tran cq trig v(clk) val=1.65 rise=2 targ v(q) val=1.65 fall=1
  meas tran qend find v(q) at=5.9n
  echo "sweep $lead $&cq $&qend"
  destroy all
end
quit
.endc
.end
