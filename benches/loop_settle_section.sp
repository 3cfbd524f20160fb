PHOQ loop gain of a section in settle mode
.include spice/phoq.spice
.include benches/probed_sections.spice
.include benches/loop_fixture.spice

* section q1 in settle mode, driving the q2 capacitor through its settle switch
vtdrive tin 0 dc {vdd/2}
xtrefbuf vref tvrefi pdi pdb vbp vdd vss refbuf
xsettle tin tnet tamp tvrefi low high high low vbp vdd vss probed_q1
xwellsettle tin vss well_q1
vprobet tnet tamp dc 0 ac 0
iprobet 0 tnet dc 0 ac 0
xtq2 tnet tq2 tvrefi low high high low vbp vdd vss section_q2
xwelltq2 tnet vss well_q2
xtq3 tq2 tq3 tvrefi low high high low vbp vdd vss section_q3
xwelltq3 tq2 vss well_q3
xtq4 tq3 tq4 tvrefi low high high low vbp vdd vss section_q4
xwelltq4 tq3 vss well_q4
xtq5 tq4 tq tvrefi low high high low vbp vdd vss section_q5
xwelltq5 tq4 vss well_q5
rtload tq system 100k
ctload tq 0 5p

.control
op
echo "op_sense = $&i(vsense)"
set wr_singlescale
set wr_vecnames
option numdgt=12

* settle section: series voltage, then shunt current
alter vprobet ac=1
ac dec 40 100 100meg
wrdata loop_settle_section_voltage.txt v(tamp) v(tnet)
alter vprobet ac=0
alter iprobet ac=1
ac dec 40 100 100meg
wrdata loop_settle_section_current.txt v(tnet) i(vprobet)
alter iprobet ac=0

.endc
.end
