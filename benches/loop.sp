PHOQ loop gain of the op-amp loops
.include spice/phoq.spice
.include benches/probed_sections.spice
* the drawn section with its feedback pair's output end brought out on fb,
* written by phoq/bench.py from the extracted netlist
.include probed_drawn_i1.spice

* trim pins from the code
.include benches/trim_pins.spice

* supply, system reference, sense pin and static control levels
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vsystem system 0 dc {vdd/2}
vsense isense 0 dc 1.0
vlow low 0 dc 0
vhigh high 0 dc {vdd}

* VREF pin as in the fixture, 50 kOhm and 100 nF
vreference divider 0 dc {vdd/2}
rreference divider vref 50k
rdecoupling vref decoupling 0.1
creference decoupling 0 100n
cpad vref 0 1p

* bias and its power-down buffers, active
vpd pdsrc 0 dc 0
rpd pdsrc pd 1k
xbias vdd vss pdi pdb trim0 trim1 trim2 trim3 vbp isense bias
xwake vdd vss pd vbp pdi pdb hold holdb settle settleb mute muteb wake

* Every loop is opened at an op-amp output by vprobe (amplifier side minus,
* network side plus) and fed by iprobe into the network side. Each loop is
* swept alone, first through its vprobe and then through its iprobe.

* Every case returns its capacitors to a VREFI of its own reference buffer,
* and its output loads to the system's reference.

* buffer as follower, both chains active as its load
xbuffer system bnet bamp vbp vdd vss opamp
vprobeb bnet bamp dc 0 ac 0
iprobeb 0 bnet dc 0 ac 0
xbrefbuf vref bvrefi pdi pdb vbp vdd vss refbuf
xbi1 bnet bi1 bvrefi low high low high vbp vdd vss section_i1
xbi2 bi1 bi2 bvrefi low high low high vbp vdd vss section_i2
xbi3 bi2 bi3 bvrefi low high low high vbp vdd vss section_i3
xbi4 bi3 bi4 bvrefi low high low high vbp vdd vss section_i4
xbi5 bi4 bi bvrefi low high low high vbp vdd vss section_i5
xbq1 bnet bq1 bvrefi low high low high vbp vdd vss section_q1
xbq2 bq1 bq2 bvrefi low high low high vbp vdd vss section_q2
xbq3 bq2 bq3 bvrefi low high low high vbp vdd vss section_q3
xbq4 bq3 bq4 bvrefi low high low high vbp vdd vss section_q4
xbq5 bq4 bq bvrefi low high low high vbp vdd vss section_q5
rbloadi bi system 100k
cbloadi bi 0 5p
rbloadq bq system 100k
cbloadq bq 0 5p

* buffer as follower, both chains in settle mode, so it drives the two
* first capacitors through their settle switches
xsbuffer system snet samp vbp vdd vss opamp
vprobes snet samp dc 0 ac 0
iprobes 0 snet dc 0 ac 0
xsrefbuf vref svrefi pdi pdb vbp vdd vss refbuf
xsi1 snet si1 svrefi low high high low vbp vdd vss section_i1
xsi2 si1 si2 svrefi low high high low vbp vdd vss section_i2
xsi3 si2 si3 svrefi low high high low vbp vdd vss section_i3
xsi4 si3 si4 svrefi low high high low vbp vdd vss section_i4
xsi5 si4 si svrefi low high high low vbp vdd vss section_i5
xsq1 snet sq1 svrefi low high high low vbp vdd vss section_q1
xsq2 sq1 sq2 svrefi low high high low vbp vdd vss section_q2
xsq3 sq2 sq3 svrefi low high high low vbp vdd vss section_q3
xsq4 sq3 sq4 svrefi low high high low vbp vdd vss section_q4
xsq5 sq4 sq svrefi low high high low vbp vdd vss section_q5
rsloadi si system 100k
csloadi si 0 5p
rsloadq sq system 100k
csloadq sq 0 5p

* output section i5 with 5 pF and 100 kOhm, fed from the i4 output
vodrive oin 0 dc {vdd/2}
xorefbuf vref ovrefi pdi pdb vbp vdd vss refbuf
xoutput oin onet oamp ovrefi low high low high vbp vdd vss probed_i5
vprobeo onet oamp dc 0 ac 0
iprobeo 0 onet dc 0 ac 0
roload onet system 100k
coload onet 0 5p

* inner section q3, loaded by q4 and q5
vndrive nin 0 dc {vdd/2}
xnrefbuf vref nvrefi pdi pdb vbp vdd vss refbuf
xinner nin nnet namp nvrefi low high low high vbp vdd vss probed_q3
vproben nnet namp dc 0 ac 0
iproben 0 nnet dc 0 ac 0
xnq4 nnet nq4 nvrefi low high low high vbp vdd vss section_q4
xnq5 nq4 nq nvrefi low high low high vbp vdd vss section_q5
rnload nq system 100k
cnload nq 0 5p

* drawn section i1, opened at the output end of its R2 units, loaded by i2 to i5
vddrive din 0 dc {vdd/2}
xdrefbuf vref dvrefi pdi pdb vbp vdd vss refbuf
xdrawn din dout dvrefi low high low high vbp vdd vss dnet probed_drawn_i1
vprobed dnet dout dc 0 ac 0
iprobed 0 dnet dc 0 ac 0
xdi2 dout di2 dvrefi low high low high vbp vdd vss section_i2
xdi3 di2 di3 dvrefi low high low high vbp vdd vss section_i3
xdi4 di3 di4 dvrefi low high low high vbp vdd vss section_i4
xdi5 di4 di dvrefi low high low high vbp vdd vss section_i5
rdload di system 100k
cdload di 0 5p

* section q1 in settle mode, driving the q2 capacitor through its settle switch
vtdrive tin 0 dc {vdd/2}
xtrefbuf vref tvrefi pdi pdb vbp vdd vss refbuf
xsettle tin tnet tamp tvrefi low high high low vbp vdd vss probed_q1
vprobet tnet tamp dc 0 ac 0
iprobet 0 tnet dc 0 ac 0
xtq2 tnet tq2 tvrefi low high high low vbp vdd vss section_q2
xtq3 tq2 tq3 tvrefi low high high low vbp vdd vss section_q3
xtq4 tq3 tq4 tvrefi low high high low vbp vdd vss section_q4
xtq5 tq4 tq tvrefi low high high low vbp vdd vss section_q5
rtload tq system 100k
ctload tq 0 5p

* Reference buffer as follower, loaded by VREFI: every capacitor return and
* hold switch of both chains, the tie switch and the wire. The chains run from
* a follower as from the input buffer.
xrefamp vref rnet ramp pdb vbp vdd vss refbuf_amplifier
vprober rnet ramp dc 0 ac 0
iprober 0 rnet dc 0 ac 0
xrtie rnet vref pdi pdb vdd vss refbuf_tie
xrwire rnet vss cparasitic c=300f
xrbuffer system rin rin vbp vdd vss opamp
xri1 rin ri1 rnet low high low high vbp vdd vss section_i1
xri2 ri1 ri2 rnet low high low high vbp vdd vss section_i2
xri3 ri2 ri3 rnet low high low high vbp vdd vss section_i3
xri4 ri3 ri4 rnet low high low high vbp vdd vss section_i4
xri5 ri4 ri rnet low high low high vbp vdd vss section_i5
xrq1 rin rq1 rnet low high low high vbp vdd vss section_q1
xrq2 rq1 rq2 rnet low high low high vbp vdd vss section_q2
xrq3 rq2 rq3 rnet low high low high vbp vdd vss section_q3
xrq4 rq3 rq4 rnet low high low high vbp vdd vss section_q4
xrq5 rq4 rq rnet low high low high vbp vdd vss section_q5
rrloadi ri system 100k
crloadi ri 0 5p
rrloadq rq system 100k
crloadq rq 0 5p

* reference buffer as follower, both chains in settle mode, so that each
* capacitor return sees its settle switch and the stage before it
xurefamp vref unet uamp pdb vbp vdd vss refbuf_amplifier
vprobeu unet uamp dc 0 ac 0
iprobeu 0 unet dc 0 ac 0
xutie unet vref pdi pdb vdd vss refbuf_tie
xuwire unet vss cparasitic c=300f
xubuffer system uin uin vbp vdd vss opamp
xui1 uin ui1 unet low high high low vbp vdd vss section_i1
xui2 ui1 ui2 unet low high high low vbp vdd vss section_i2
xui3 ui2 ui3 unet low high high low vbp vdd vss section_i3
xui4 ui3 ui4 unet low high high low vbp vdd vss section_i4
xui5 ui4 ui unet low high high low vbp vdd vss section_i5
xuq1 uin uq1 unet low high high low vbp vdd vss section_q1
xuq2 uq1 uq2 unet low high high low vbp vdd vss section_q2
xuq3 uq2 uq3 unet low high high low vbp vdd vss section_q3
xuq4 uq3 uq4 unet low high high low vbp vdd vss section_q4
xuq5 uq4 uq unet low high high low vbp vdd vss section_q5
ruloadi ui system 100k
culoadi ui 0 5p
ruloadq uq system 100k
culoadq uq 0 5p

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

* reference buffer: series voltage, then shunt current
alter vprober ac=1
ac dec 40 100 100meg
wrdata loop_refbuf_voltage.txt v(ramp) v(rnet)
alter vprober ac=0
alter iprober ac=1
ac dec 40 100 100meg
wrdata loop_refbuf_current.txt v(rnet) i(vprober)
alter iprober ac=0

* reference buffer settle: series voltage, then shunt current
alter vprobeu ac=1
ac dec 40 100 100meg
wrdata loop_refbuf_settle_voltage.txt v(uamp) v(unet)
alter vprobeu ac=0
alter iprobeu ac=1
ac dec 40 100 100meg
wrdata loop_refbuf_settle_current.txt v(unet) i(vprobeu)
alter iprobeu ac=0

.endc
.end
