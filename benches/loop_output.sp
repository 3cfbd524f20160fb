PHOQ loop gain of the output section
.include spice/phoq.spice
.include benches/probed_sections.spice
.include benches/loop_fixture.spice

* output section i5 with 5 pF and 100 kOhm, fed from the i4 output
vodrive oin 0 dc {vdd/2}
xorefbuf vref ovrefi pdi pdb vbp vdd vss refbuf
xoutput oin onet oamp ovrefi low high low high vbp vdd vss probed_i5
xwelloutput oin vss well_i5
vprobeo onet oamp dc 0 ac 0
iprobeo 0 onet dc 0 ac 0
roload onet system 100k
coload onet 0 5p

.control
op
echo "op_sense = $&i(vsense)"
set wr_singlescale
set wr_vecnames
option numdgt=12

* output: series voltage, then shunt current
alter vprobeo ac=1
ac dec 40 100 100meg
wrdata loop_output_voltage.txt v(oamp) v(onet) v(xoutput.inn)
alter vprobeo ac=0
alter iprobeo ac=1
ac dec 40 100 100meg
wrdata loop_output_current.txt v(onet) i(vprobeo)
alter iprobeo ac=0

.endc
.end
