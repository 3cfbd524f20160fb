PHOQ loop gain of an inner section
.include spice/phoq.spice
.include benches/probed_sections.spice
.include benches/loop_fixture.spice

* inner section q3, loaded by q4 and q5
vndrive nin 0 dc {vdd/2}
xnrefbuf vref nvrefi pdi pdb vbp vdd vss refbuf
xinner nin nnet namp nvrefi low high low high vbp vdd vss probed_q3
xwellinner nin vss well_q3
vproben nnet namp dc 0 ac 0
iproben 0 nnet dc 0 ac 0
xnq4 nnet nq4 nvrefi low high low high vbp vdd vss section_q4
xwellnq4 nnet vss well_q4
xnq5 nq4 nq nvrefi low high low high vbp vdd vss section_q5
xwellnq5 nq4 vss well_q5
rnload nq system 100k
cnload nq 0 5p

.control
op
echo "op_sense = $&i(vsense)"
set wr_singlescale
set wr_vecnames
option numdgt=12

* inner: series voltage, then shunt current
alter vproben ac=1
ac dec 40 100 100meg
wrdata loop_inner_voltage.txt v(namp) v(nnet) v(xinner.inn)
alter vproben ac=0
alter iproben ac=1
ac dec 40 100 100meg
wrdata loop_inner_current.txt v(nnet) i(vproben)
alter iproben ac=0

.endc
.end
