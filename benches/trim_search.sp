PHOQ trim search on the bias block alone
.include spice/bias.spice
.include benches/trim_pins.spice

* supply and sense pin
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vsense isense 0 dc 1.0

* power-down, released at 2 us
vpd pd 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)
vpdb pdb 0 dc 0 pwl(0 0 2u 0 2.1u {vdd})

* Keep the bias the first instance, here and in the macro, so that a mismatch
* sample draws the same bias devices in this deck and in every bench.
xdut vdd vss pd pdb trim0 trim1 trim2 trim3 vbp isense bias

* gate line load: 132 op-amp bias units and the wire
xunits vdd vbp vdd vdd sg13_hv_pmos w=1320u l=2u ng=132 as=253.8p ad=250.8p ps=1390.76u pd=1370.16u
xwire vbp vss cparasitic c=200f

.control
save i(vsense)
tran 0.2u 100u
meas tran sense avg i(vsense) from=80u to=100u
echo "sense = $&sense"
.endc
.end
