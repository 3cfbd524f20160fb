PHOQ wake-up from power-down, input at mid-rail
.include spice/phoq.spice
.include benches/fixture.spice

* input at mid-rail; PD low at DC, high from t = 0 until the release
.param release=50u
vsource src 0 dc {vdd/2}
vpd pdsrc 0 dc 0 pwl(0 {vdd} {release} {vdd} {release+100n} 0)

* time marks every 2 us through the first 1.1 ms
* ngspice allows one maximum step for the whole run. Each mark is a breakpoint,
* after which ngspice cuts the step to a tenth of the spacing and at most doubles
* it, so the marks hold the step near 1 us through the release, the settle window
* and the residual settling. After the last mark the step may grow to 20 us, still
* over a hundred points in each time constant of the slowest pole.
vmark mark 0 dc 0 pulse(0 1 0 2u 2u 2u 6u 184)

.control
* release and watch for 35 ms, five time constants of the slowest pole at slow_cold
save v(xdut.settle) i(vsense) v(xdut.i1) v(xdut.i2) v(xdut.i3) v(xdut.i4) v(i) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(q)
tran 1u 35.05m 0 20u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.txt v(xdut.settle) i(vsense) v(xdut.i1) v(xdut.i2) v(xdut.i3) v(xdut.i4) v(i) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(q)
echo "release_s = 50e-6"
.endc
.end
