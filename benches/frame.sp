PHOQ wake-up after an active frame, input at mid-rail
.include spice/phoq.spice
.include benches/fixture.spice

* input at mid-rail; PD low at DC and through the frame, then held high
.param frame=1m hold=2m
.param release={frame+hold}
vsource src 0 dc {vdd/2}
vpd pdsrc 0 dc 0 pwl(0 0 {frame} 0 {frame+100n} {vdd} {release} {vdd} {release+100n} 0)

* time marks every 2 us through the first 1.1 ms after release, as in the wake bench
vmark mark 0 dc 0 pulse(0 1 {release} 2u 2u 2u 6u 184)

.control
* frame of 1 ms, PD held 2 ms, then 35 ms after release
save v(xdut.settle) v(xdut.hold) v(xdut.mute) i(vsense) v(vref) v(xdut.i1) v(xdut.i2) v(xdut.i3) v(xdut.i4) v(i) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(q)
tran 1u 38m 0 20u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata frame.txt v(xdut.settle) v(xdut.hold) v(xdut.mute) i(vsense) v(vref) v(xdut.i1) v(xdut.i2) v(xdut.i3) v(xdut.i4) v(i) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(q)
.endc
.end
