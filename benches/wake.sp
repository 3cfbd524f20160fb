PHOQ wake-up from power-down, input at mid-rail
.include spice/phoq.spice
.include benches/fixture.spice

* input at mid-rail; PD is low for the operating point and high from t = 0
.param release=50u
vsource src 0 dc {vdd/2}
vpd pdsrc 0 dc 0 pwl(0 {vdd} {release} {vdd} {release+100n} 0)

.control
* Take the settled values from an active operating point of this same part,
* because the end of the transient would hide an output that is still drifting.
op
echo "ref_sense = $&i(vsense)"
echo "ref_i1 = $&v(xdut.i1)"
echo "ref_i2 = $&v(xdut.i2)"
echo "ref_i3 = $&v(xdut.i3)"
echo "ref_i4 = $&v(xdut.i4)"
echo "ref_i = $&v(i)"
echo "ref_q1 = $&v(xdut.q1)"
echo "ref_q2 = $&v(xdut.q2)"
echo "ref_q3 = $&v(xdut.q3)"
echo "ref_q4 = $&v(xdut.q4)"
echo "ref_q = $&v(q)"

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
