PHOQ settle window on the slowest section
.include spice/opamp.spice
.include spice/section.spice
.include spice/sections.spice
.include benches/bias_line.spice

* Ideal reference: the section runs alone here, and in settle the reference
* buffer's output resistance is a few ohms against the switch's 23 kOhm.
vreference vref 0 dc {vdd/2}

* Drive PD, HOLD and SETTLE as the wake control does, with 100 ns edges: PD and
* HOLD fall at the release, and SETTLE is high for a fixed window from there.
* The DC levels are the active state, which the reference operating point uses.
.param release=2u window=60u edge=100n
vpd pd 0 dc 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
vpdb pdb 0 dc {vdd} pwl(0 0 {release} 0 {release+edge} {vdd})
vhold hold 0 dc 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
vholdb holdb 0 dc {vdd} pwl(0 0 {release} 0 {release+edge} {vdd})
vsettle settle 0 dc 0 pwl(0 0 {release} 0 {release+edge} {vdd} {release+window} {vdd}
+ {release+window+edge} 0)
vsettleb settleb 0 dc {vdd} pwl(0 {vdd} {release} {vdd} {release+edge} 0 {release+window} 0
+ {release+window+edge} {vdd})

* preceding stage, a follower 20 mV above VREF
voffset drive vref dc 20m
xstage drive in in vbp hold vdd vss opamp

* the slowest section, loaded by the next one as in the Q chain
xdut in out vref hold holdb settle settleb vbp vdd vss section_q1
xwelldut in vss well_q1
xnext out next vref hold holdb settle settleb vbp vdd vss section_q2
xwellnext out vss well_q2

.control
* Read 2 us after SETTLE has fallen (release + window + edge), so that the
* charge the switch injects as it opens is counted.
save v(xdut.cap) v(in) i(vsense)
tran 0.2u 80u 0 0.5u
meas tran cap_end find v(xdut.cap) at=64.1u
meas tran in_end find v(in) at=64.1u
meas tran sense_end find i(vsense) at=64.1u
echo "cap_end = $&cap_end"
echo "in_end = $&in_end"
echo "sense_end = $&sense_end"
.endc
.end
