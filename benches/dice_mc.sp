dice_mc: writes and 100 fC strikes of zi_dicetspc_1 in one mismatch sample

.param rise=10p fall=200p charge=100f
.param peak={charge/(fall-rise)}
.param slew=100p

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 22n 0 {22n+slew} {vdd} 24n {vdd} {24n+slew} 0
+ 48n 0 {48n+slew} {vdd} 50n {vdd} {50n+slew} 0
+ 54n 0 {54n+slew} {vdd} 56n {vdd} {56n+slew} 0)
vd d 0 pwl(0 0 21n 0 {21n+slew} {vdd} 47n {vdd} {47n+slew} 0 52.5n 0 {52.5n+slew} {vdd})
xdut d clk q vdd vss zi_dicetspc_1

* the step may grow to 40 ps, but while nb is struck, where nb_least_v is read, the
* corners of this source hold it at 10 ps
vpace pace 0 pwl(0 0
+ 8.50n 0 8.51n 1 8.52n 0 8.53n 1 8.54n 0 8.55n 1 8.56n 0 8.57n 1 8.58n 0 8.59n 1 8.60n 0 8.61n 1 8.62n 0 8.63n 1 8.64n 0 8.65n 1
+ 8.66n 0 8.67n 1 8.68n 0 8.69n 1 8.70n 0 8.71n 1 8.72n 0 8.73n 1 8.74n 0 8.75n 1 8.76n 0 8.77n 1 8.78n 0 8.79n 1 8.80n 0 8.81n 1
+ 8.82n 0 8.83n 1 8.84n 0 8.85n 1 8.86n 0 8.87n 1 8.88n 0 8.89n 1 8.90n 0 8.91n 1 8.92n 0 8.93n 1 8.94n 0 8.95n 1 8.96n 0 8.97n 1
+ 8.98n 0 8.99n 1 9.00n 0 9.01n 1 9.02n 0 9.03n 1 9.04n 0 9.05n 1 9.06n 0 9.07n 1 9.08n 0 9.09n 1 9.10n 0 9.11n 1 9.12n 0 9.13n 1
+ 9.14n 0 9.15n 1 9.16n 0 9.17n 1 9.18n 0 9.19n 1 9.20n 0 9.21n 1 9.22n 0 9.23n 1 9.24n 0 9.25n 1 9.26n 0 9.27n 1 9.28n 0 9.29n 1
+ 9.30n 0 9.31n 1 9.32n 0 9.33n 1 9.34n 0 9.35n 1 9.36n 0 9.37n 1 9.38n 0 9.39n 1 9.40n 0 9.41n 1 9.42n 0 9.43n 1 9.44n 0 9.45n 1
+ 9.46n 0 9.47n 1 9.48n 0 9.49n 1 9.50n 0 9.51n 1 9.52n 0 9.53n 1 9.54n 0 9.55n 1 9.56n 0 9.57n 1 9.58n 0 9.59n 1 9.60n 0 9.61n 1
+ 9.62n 0 9.63n 1 9.64n 0 9.65n 1 9.66n 0 9.67n 1 9.68n 0 9.69n 1 9.70n 0 9.71n 1 9.72n 0 9.73n 1 9.74n 0 9.75n 1 9.76n 0 9.77n 1
+ 9.78n 0 9.79n 1 9.80n 0 9.81n 1 9.82n 0 9.83n 1 9.84n 0 9.85n 1 9.86n 0 9.87n 1 9.88n 0 9.89n 1 9.90n 0 9.91n 1 9.92n 0 9.93n 1
+ 9.94n 0 9.95n 1 9.96n 0 9.97n 1 9.98n 0 9.99n 1 10.00n 0 10.01n 1 10.02n 0 10.03n 1 10.04n 0 10.05n 1 10.06n 0 10.07n 1 10.08n 0 10.09n 1
+ 10.10n 0 10.11n 1 10.12n 0 10.13n 1 10.14n 0 10.15n 1 10.16n 0 10.17n 1 10.18n 0 10.19n 1 10.20n 0 10.21n 1 10.22n 0 10.23n 1 10.24n 0 10.25n 1
+ 10.26n 0 10.27n 1 10.28n 0 10.29n 1 10.30n 0 10.31n 1 10.32n 0 10.33n 1 10.34n 0 10.35n 1 10.36n 0 10.37n 1 10.38n 0 10.39n 1 10.40n 0 10.41n 1
+ 10.42n 0 10.43n 1 10.44n 0 10.45n 1 10.46n 0 10.47n 1 10.48n 0 10.49n 1 10.50n 0 10.51n 1 10.52n 0 10.53n 1 10.54n 0 10.55n 1 10.56n 0 10.57n 1
+ 10.58n 0 10.59n 1 10.60n 0 10.61n 1 10.62n 0 10.63n 1 10.64n 0 10.65n 1 10.66n 0 10.67n 1 10.68n 0 10.69n 1 10.70n 0 10.71n 1 10.72n 0 10.73n 1
+ 10.74n 0 10.75n 1 10.76n 0 10.77n 1 10.78n 0 10.79n 1 10.80n 0 10.81n 1 10.82n 0 10.83n 1 10.84n 0 10.85n 1 10.86n 0 10.87n 1 10.88n 0 10.89n 1
+ 10.90n 0 10.91n 1 10.92n 0 10.93n 1 10.94n 0 10.95n 1 10.96n 0 10.97n 1 10.98n 0 10.99n 1 11.00n 0 11.01n 1 11.02n 0 11.03n 1 11.04n 0 11.05n 1
+ 11.06n 0 11.07n 1 11.08n 0 11.09n 1 11.10n 0 11.11n 1 11.12n 0 11.13n 1 11.14n 0 11.15n 1 11.16n 0 11.17n 1 11.18n 0 11.19n 1 11.20n 0 11.21n 1
+ 11.22n 0 11.23n 1 11.24n 0 11.25n 1 11.26n 0 11.27n 1 11.28n 0 11.29n 1 11.30n 0 11.31n 1 11.32n 0 11.33n 1 11.34n 0 11.35n 1 11.36n 0 11.37n 1
+ 11.38n 0 11.39n 1 11.40n 0 11.41n 1 11.42n 0 11.43n 1 11.44n 0 11.45n 1 11.46n 0 11.47n 1 11.48n 0 11.49n 1 11.50n 0 11.51n 1 11.52n 0 11.53n 1
+ 11.54n 0 11.55n 1 11.56n 0 11.57n 1 11.58n 0 11.59n 1 11.60n 0 11.61n 1 11.62n 0 11.63n 1 11.64n 0 11.65n 1 11.66n 0 11.67n 1 11.68n 0 11.69n 1
+ 11.70n 0 11.71n 1 11.72n 0 11.73n 1 11.74n 0 11.75n 1 11.76n 0 11.77n 1 11.78n 0 11.79n 1 11.80n 0 11.81n 1 11.82n 0 11.83n 1 11.84n 0 11.85n 1
+ 11.86n 0 11.87n 1 11.88n 0 11.89n 1 11.90n 0 11.91n 1 11.92n 0 11.93n 1 11.94n 0 11.95n 1 11.96n 0 11.97n 1 11.98n 0 11.99n 1 12.00n 0 12.01n 1
+ 12.02n 0 12.03n 1 12.04n 0 12.05n 1 12.06n 0 12.07n 1 12.08n 0 12.09n 1 12.10n 0 12.11n 1 12.12n 0 12.13n 1 12.14n 0 12.15n 1 12.16n 0 12.17n 1
+ 12.18n 0 12.19n 1 12.20n 0 12.21n 1 12.22n 0 12.23n 1 12.24n 0 12.25n 1 12.26n 0 12.27n 1 12.28n 0 12.29n 1 12.30n 0 12.31n 1 12.32n 0 12.33n 1
+ 12.34n 0 12.35n 1 12.36n 0 12.37n 1 12.38n 0 12.39n 1 12.40n 0 12.41n 1 12.42n 0 12.43n 1 12.44n 0 12.45n 1 12.46n 0 12.47n 1 12.48n 0 12.49n 1
+ 12.50n 0)

* strikes with 0 stored, ne last because it leaves ne low
iua 0 xdut.na exp(0 {peak} 0.1n {rise} 0.1n {fall})
iuc 0 xdut.nc exp(0 {peak} 4.3n {rise} 4.3n {fall})
idb xdut.nb 0 exp(0 {peak} 8.5n {rise} 8.5n {fall})
idd xdut.nd 0 exp(0 {peak} 12.7n {rise} 12.7n {fall})
ide xdut.ne 0 exp(0 {peak} 16.9n {rise} 16.9n {fall})

* strikes with 1 stored, after the write of 1
ida xdut.na 0 exp(0 {peak} 26.1n {rise} 26.1n {fall})
idc xdut.nc 0 exp(0 {peak} 30.3n {rise} 30.3n {fall})
iub 0 xdut.nb exp(0 {peak} 34.5n {rise} 34.5n {fall})
iud 0 xdut.nd exp(0 {peak} 38.7n {rise} 38.7n {fall})
ie1 xdut.ne 0 exp(0 {peak} 42.9n {rise} 42.9n {fall})

.ic v(xdut.na)=0 v(xdut.nb)={vdd} v(xdut.nc)=0 v(xdut.nd)={vdd}

.control
* stops past 58 ns, because the last point can fall short of the stop and wrote_1_again is read there
tran 1p 58.1n 0 40p

* every latch node and q on the side of its stored value
let half = v(vdd)[0] / 2
let one = (v(xdut.na) gt half) and (v(xdut.nb) lt half) and (v(xdut.nc) gt half) and (v(xdut.nd) lt half) and (v(q) gt half)
let zero = (v(xdut.na) lt half) and (v(xdut.nb) gt half) and (v(xdut.nc) lt half) and (v(xdut.nd) gt half) and (v(q) lt half)

* strikes, each judged 4 ns after it starts
meas tran held_a0 find zero at=4.1n
meas tran held_c0 find zero at=8.3n
meas tran held_b0 find zero at=12.5n
meas tran held_d0 find zero at=16.7n
meas tran held_e0 find zero at=20.9n
meas tran held_a1 find one at=30.1n
meas tran held_c1 find one at=34.3n
meas tran held_b1 find one at=38.5n
meas tran held_d1 find one at=42.7n
meas tran held_e1 find one at=46.9n

* writes, judged 2 ns after CLK falls
meas tran wrote_1 find one at=26n
meas tran wrote_0 find zero at=52n
meas tran wrote_1_again find one at=58n

meas tran nb_least_v min v(xdut.nb) from=8.5n to=12.5n

let recovered = (held_a0 gt 0.5) and (held_c0 gt 0.5) and (held_b0 gt 0.5) and (held_d0 gt 0.5) and (held_e0 gt 0.5)
let recovered = recovered and (held_a1 gt 0.5) and (held_c1 gt 0.5) and (held_b1 gt 0.5) and (held_d1 gt 0.5) and (held_e1 gt 0.5)
let written = (wrote_1 gt 0.5) and (wrote_0 gt 0.5) and (wrote_1_again gt 0.5)
let recover_ok = recovered * 1
let write_ok = written * 1
echo "write_ok = $&write_ok"
echo "recover_ok = $&recover_ok"
.endc
