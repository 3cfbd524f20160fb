PHOQ wake-up from power-down, input at mid-rail
.include spice/phoq.spice
.include benches/fixture.spice

* input at mid-rail; PD low at DC, high from t = 0 until the release
.param release=50u
vsource src 0 dc {vdd/2}
vpd pdsrc 0 dc 0 pwl(0 {vdd} {release} {vdd} {release+100n} 0)

.control
* release and watch
save v(xdut.settle) i(vsense) v(xdut.i1) v(xdut.i2) v(xdut.i3) v(xdut.i4) v(i) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(q)
tran 0.5u 1.1m 0 1u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.txt v(xdut.settle) i(vsense) v(xdut.i1) v(xdut.i2) v(xdut.i3) v(xdut.i4) v(i) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(q)
echo "release_s = 50e-6"
.endc
.end
