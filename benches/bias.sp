PHOQ bias trim table and supply current
.include spice/bias.spice

* trim pins from the code
.include benches/trim_pins.spice
.csparam supply={vdd}

* supply, sense pin and trim pins
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vsense isense 0 dc 1.0

* power-down released at 2 us with 100 ns edges
vpd pd 0 dc 0 pulse({vdd} 0 2u 100n 100n 1 2)
vpdb pdb 0 dc {vdd} pulse(0 {vdd} 2u 100n 100n 1 2)

xdut vdd vss pd pdb trim0 trim1 trim2 trim3 vbp isense bias

* gate line load: 138 op-amp bias units (twelve in each op-amp, six in the
* reference buffer) and the wire
xunits vdd vbp vdd vdd sg13_hv_pmos w=1380u l=2u ng=138 as=263.7p ad=263.7p ps=1442.8u pd=1442.8u
xwire vbp vss cparasitic c=200f

.control
save i(vsense) i(vsupply)
let table = vector(48)
let drawn_table = vector(48)
let volts = vector(3)
let volts[0] = 3.0
let volts[1] = 3.3
let volts[2] = 3.6
let target = 7

* sweep the code at each supply, reading the settled sense current
let n = 0
while n < 3
  let v = volts[n]
  alter vsupply dc = $&v
  alter vpd pulse = [ $&v 0 2u 100n 100n 1 2 ]
  alter vpdb pulse = [ 0 $&v 2u 100n 100n 1 2 ]
  let c = 0
  while c < 16
    let bits0 = v * (c - 2 * floor(c / 2))
    let bits1 = v * (floor(c / 2) - 2 * floor(c / 4))
    let bits2 = v * (floor(c / 4) - 2 * floor(c / 8))
    let bits3 = v * floor(c / 8)
    alter vtrim0 dc = $&bits0
    alter vtrim1 dc = $&bits1
    alter vtrim2 dc = $&bits2
    alter vtrim3 dc = $&bits3
    tran 0.2u 100u
    meas tran sense avg i(vsense) from=80u to=100u
    meas tran drawn avg i(vsupply) from=80u to=100u
    let table[16 * n + c] = sense
    let drawn_table[16 * n + c] = -drawn
    destroy all
    let c = c + 1
  end
  let n = n + 1
end

* choose the code at 3.3 V and report its error at every supply
let best = 0
let c = 0
while c < 16
  if abs(table[16 + c] - 5u) < abs(table[16 + best] - 5u)
    let best = c
  end
  let c = c + 1
end
let untrimmed_ua = table[16 + target] * 1e6
let code_ua = table[16 + best] * 1e6
let error_3v0 = abs(table[best] / 5u - 1) * 100
let error_3v3 = abs(table[16 + best] / 5u - 1) * 100
let error_3v6 = abs(table[32 + best] / 5u - 1) * 100
let supply_3v0 = abs(table[target] / table[16 + target] - 1) * 100
let supply_3v6 = abs(table[32 + target] / table[16 + target] - 1) * 100
let active_ua = drawn_table[16 + target] * 1e6
echo "table (uA): code, 3.0 V, 3.3 V, 3.6 V"
let c = 0
while c < 16
  let a = table[c] * 1e6
  let b = table[16 + c] * 1e6
  let d = table[32 + c] * 1e6
  echo "  $&c $&a $&b $&d"
  let c = c + 1
end
echo "untrimmed_ua = $&untrimmed_ua"
echo "code = $&best"
echo "trimmed_ua = $&code_ua"
echo "error_3v0_pct = $&error_3v0"
echo "error_3v3_pct = $&error_3v3"
echo "error_3v6_pct = $&error_3v6"
echo "supply_3v0_pct = $&supply_3v0"
echo "supply_3v6_pct = $&supply_3v6"
echo "active_ua = $&active_ua"

* power-down current at the bench supply
alter vsupply dc = $&supply
alter vtrim0 dc = $&supply
alter vtrim1 dc = $&supply
alter vtrim2 dc = $&supply
alter vtrim3 dc = 0
alter vpd pulse = [ $&supply $&supply 2u 100n 100n 1 2 ]
alter vpdb pulse = [ 0 0 2u 100n 100n 1 2 ]
tran 0.2u 50u
meas tran drawn avg i(vsupply) from=30u to=50u
let pd_na = -drawn * 1e9
echo "pd_na = $&pd_na"
.endc
.end
