PHOQ loop gain of the op-amp loops
.include spice/phoq.spice
.include benches/probed_sections.spice
* the drawn section with its feedback pair's output end brought out on fb,
* written by phoq/bench.py from the extracted netlist
.include probed_drawn_i1.spice

* trim pins from the code
.include benches/trim_pins.spice

* supply, reference, sense pin and static control levels
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vreference vref 0 dc {vdd/2}
vsense isense 0 dc 1.0
vlow low 0 dc 0
vhigh high 0 dc {vdd}

* bias and its power-down buffers, active
vpd pdsrc 0 dc 0
rpd pdsrc pd 1k
xbias vdd vss pdi pdb trim0 trim1 trim2 trim3 vbp isense bias
xwake vdd vss pd vbp pdi pdb hold holdb settle settleb mute muteb wake

* Every loop is opened at an op-amp output by vprobe (amplifier side minus,
* network side plus) and fed by iprobe into the network side. Each loop is
* swept alone, first through its vprobe and then through its iprobe.

* buffer as follower, both chains active as its load
xbuffer vref bnet bamp vbp vdd vss opamp
vprobeb bnet bamp dc 0 ac 0
iprobeb 0 bnet dc 0 ac 0
xbi1 bnet bi1 vref low high low high vbp vdd vss section_i1
xbi2 bi1 bi2 vref low high low high vbp vdd vss section_i2
xbi3 bi2 bi3 vref low high low high vbp vdd vss section_i3
xbi4 bi3 bi4 vref low high low high vbp vdd vss section_i4
xbi5 bi4 bi vref low high low high vbp vdd vss section_i5
xbq1 bnet bq1 vref low high low high vbp vdd vss section_q1
xbq2 bq1 bq2 vref low high low high vbp vdd vss section_q2
xbq3 bq2 bq3 vref low high low high vbp vdd vss section_q3
xbq4 bq3 bq4 vref low high low high vbp vdd vss section_q4
xbq5 bq4 bq vref low high low high vbp vdd vss section_q5
rbloadi bi vref 100k
cbloadi bi 0 5p
rbloadq bq vref 100k
cbloadq bq 0 5p

* buffer as follower, both chains in settle mode, so it drives the two
* first capacitors through their settle switches
xsbuffer vref snet samp vbp vdd vss opamp
vprobes snet samp dc 0 ac 0
iprobes 0 snet dc 0 ac 0
xsi1 snet si1 vref low high high low vbp vdd vss section_i1
xsi2 si1 si2 vref low high high low vbp vdd vss section_i2
xsi3 si2 si3 vref low high high low vbp vdd vss section_i3
xsi4 si3 si4 vref low high high low vbp vdd vss section_i4
xsi5 si4 si vref low high high low vbp vdd vss section_i5
xsq1 snet sq1 vref low high high low vbp vdd vss section_q1
xsq2 sq1 sq2 vref low high high low vbp vdd vss section_q2
xsq3 sq2 sq3 vref low high high low vbp vdd vss section_q3
xsq4 sq3 sq4 vref low high high low vbp vdd vss section_q4
xsq5 sq4 sq vref low high high low vbp vdd vss section_q5
rsloadi si vref 100k
csloadi si 0 5p
rsloadq sq vref 100k
csloadq sq 0 5p

* output section i5 with 5 pF and 100 kOhm, fed from the i4 output
vodrive oin 0 dc {vdd/2}
xoutput oin onet oamp vref low high low high vbp vdd vss probed_i5
vprobeo onet oamp dc 0 ac 0
iprobeo 0 onet dc 0 ac 0
roload onet vref 100k
coload onet 0 5p

* inner section q3, loaded by q4 and q5
vndrive nin 0 dc {vdd/2}
xinner nin nnet namp vref low high low high vbp vdd vss probed_q3
vproben nnet namp dc 0 ac 0
iproben 0 nnet dc 0 ac 0
xnq4 nnet nq4 vref low high low high vbp vdd vss section_q4
xnq5 nq4 nq vref low high low high vbp vdd vss section_q5
rnload nq vref 100k
cnload nq 0 5p

* drawn section i1, opened at the output end of its R2 units, loaded by i2 to i5
vddrive din 0 dc {vdd/2}
xdrawn din dout vref low high low high vbp vdd vss dnet probed_drawn_i1
vprobed dnet dout dc 0 ac 0
iprobed 0 dnet dc 0 ac 0
xdi2 dout di2 vref low high low high vbp vdd vss section_i2
xdi3 di2 di3 vref low high low high vbp vdd vss section_i3
xdi4 di3 di4 vref low high low high vbp vdd vss section_i4
xdi5 di4 di vref low high low high vbp vdd vss section_i5
rdload di vref 100k
cdload di 0 5p

* section q1 in settle mode, driving the q2 capacitor through its settle switch
vtdrive tin 0 dc {vdd/2}
xsettle tin tnet tamp vref low high high low vbp vdd vss probed_q1
vprobet tnet tamp dc 0 ac 0
iprobet 0 tnet dc 0 ac 0
xtq2 tnet tq2 vref low high high low vbp vdd vss section_q2
xtq3 tq2 tq3 vref low high high low vbp vdd vss section_q3
xtq4 tq3 tq4 vref low high high low vbp vdd vss section_q4
xtq5 tq4 tq vref low high high low vbp vdd vss section_q5
rtload tq vref 100k
ctload tq 0 5p

.control
op
echo "op_sense = $&i(vsense)"
set wr_singlescale
set wr_vecnames
option numdgt=12

* buffer: series voltage, then shunt current
alter vprobeb ac=1
ac dec 40 100 100meg
wrdata loop_buffer_voltage.txt v(bamp) v(bnet)
alter vprobeb ac=0
alter iprobeb ac=1
ac dec 40 100 100meg
wrdata loop_buffer_current.txt v(bnet) i(vprobeb)
alter iprobeb ac=0

* buffer settle: series voltage, then shunt current
alter vprobes ac=1
ac dec 40 100 100meg
wrdata loop_buffer_settle_voltage.txt v(samp) v(snet)
alter vprobes ac=0
alter iprobes ac=1
ac dec 40 100 100meg
wrdata loop_buffer_settle_current.txt v(snet) i(vprobes)
alter iprobes ac=0

* output: series voltage, then shunt current
alter vprobeo ac=1
ac dec 40 100 100meg
wrdata loop_output_voltage.txt v(oamp) v(onet) v(xoutput.inn)
alter vprobeo ac=0
alter iprobeo ac=1
ac dec 40 100 100meg
wrdata loop_output_current.txt v(onet) i(vprobeo)
alter iprobeo ac=0

* inner: series voltage, then shunt current
alter vproben ac=1
ac dec 40 100 100meg
wrdata loop_inner_voltage.txt v(namp) v(nnet) v(xinner.inn)
alter vproben ac=0
alter iproben ac=1
ac dec 40 100 100meg
wrdata loop_inner_current.txt v(nnet) i(vproben)
alter iproben ac=0

* drawn: series voltage, then shunt current
alter vprobed ac=1
ac dec 40 100 100meg
wrdata loop_drawn_voltage.txt v(dout) v(dnet) v(xdrawn.inn)
alter vprobed ac=0
alter iprobed ac=1
ac dec 40 100 100meg
wrdata loop_drawn_current.txt v(dnet) i(vprobed)
alter iprobed ac=0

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
