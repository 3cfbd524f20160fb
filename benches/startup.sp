PHOQ bias start-up after supply ramps and power-down release
.include spice/bias.spice
.include spice/wake.spice
.include spice/opamp.spice
.include spice/refbuf.spice

* trim pins from the code
.include benches/trim_pins.spice
.csparam supply={vdd}

* The supply is rewritten for each case below and the reference follows it.
* The reference is ideal: this bench holds no pole network, and the followers
* on it only load the gate line. The trim pins drive NMOS gates only, so they
* may stay up during a ramp.
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vground vss 0 dc 0
ereference vref 0 vdd 0 0.5
vsense isense 0 dc 1.0
vpd pdsrc 0 dc 0 pwl(0 0 1 0)
rpd pdsrc pd 1k

xbias vdd vss pdi pdb trim0 trim1 trim2 trim3 vbp isense bias
xwake vdd vss pd vbp pdi pdb hold holdb settle settleb mute muteb wake

* eleven op-amps and the reference buffer as followers at mid-rail, the real
* gate line load, with the buffer's own gate switch and clamps
xamp1 vref out1 out1 vbp hold vdd vss opamp
xamp2 vref out2 out2 vbp hold vdd vss opamp
xamp3 vref out3 out3 vbp hold vdd vss opamp
xamp4 vref out4 out4 vbp hold vdd vss opamp
xamp5 vref out5 out5 vbp hold vdd vss opamp
xamp6 vref out6 out6 vbp hold vdd vss opamp
xamp7 vref out7 out7 vbp hold vdd vss opamp
xamp8 vref out8 out8 vbp hold vdd vss opamp
xamp9 vref out9 out9 vbp hold vdd vss opamp
xamp10 vref out10 out10 vbp hold vdd vss opamp
xamp11 vref out11 out11 vbp hold vdd vss opamp
xrefamp vref outref outref pdb vbp vdd vss refbuf_amplifier

* wire loads
xwirevbp vbp vss cparasitic c=200f
xwirehold hold vss cparasitic c=200f
xwireholdb holdb vss cparasitic c=200f
xwiresettle settle vss cparasitic c=200f
xwiresettleb settleb vss cparasitic c=200f

.control
save i(vsense)

* Take the settled current from the active operating point, held for 200 us
* to show that it is stable. The end of each case would read a bias stuck
* at zero as settled. Where the power-down release needs the first stage of
* each follower started at VSS, it starts there in this case too, and is back
* within microseconds.
echo "case reference: active operating point, then 200 us"
tran 0.5u 200u 0 0.5u
meas tran reference avg i(vsense) from=150u to=200u
let reference_ua = reference * 1e6
echo "reference_ua = $&reference_ua"
if reference < 1u
  echo "startup void: reference current $&reference_ua uA is not a running bias"
  quit 1
end
set reference_value = $&reference
destroy all

* supply ramp from zero in 10 us, every node at zero
echo "case ramp_fast: supply from zero in 10 us"
alter @vsupply[pwl] = [ 0 0 10u $&supply ]
tran 0.5u 160u 0 0.5u uic
let event = 10u
let final = time[length(time) - 1]
let reference = $reference_value
let band = 0.05 * reference
let outside = abs(i(vsense) - reference) gt band
let last_out = vecmax(outside * (time ge event) * time)
let entered = vecmin(time + (time le last_out))
if last_out >= final
  let ramp_fast_us = (final - event) * 1e6
  echo "ramp_fast is a lower bound: the bias had not settled by the end of the run"
else
  if last_out < event
    let ramp_fast_us = 0
  else
    let ramp_fast_us = (entered - event) * 1e6
  end
end
echo "ramp_fast_us = $&ramp_fast_us"
set worst_value = $&ramp_fast_us
destroy all

* supply ramp from zero in 1 ms, every node at zero
echo "case ramp_slow: supply from zero in 1 ms"
alter @vsupply[pwl] = [ 0 0 1m $&supply ]
tran 1u 1.15m 0 1u uic
let event = 1m
let final = time[length(time) - 1]
let reference = $reference_value
let band = 0.05 * reference
let outside = abs(i(vsense) - reference) gt band
let last_out = vecmax(outside * (time ge event) * time)
let entered = vecmin(time + (time le last_out))
if last_out >= final
  let ramp_slow_us = (final - event) * 1e6
  echo "ramp_slow is a lower bound: the bias had not settled by the end of the run"
else
  if last_out < event
    let ramp_slow_us = 0
  else
    let ramp_slow_us = (entered - event) * 1e6
  end
end
echo "ramp_slow_us = $&ramp_slow_us"
let worst = $worst_value
if ramp_slow_us > worst
  let worst = ramp_slow_us
end
set worst_value = $&worst
destroy all

* power-down release with the supply settled, from the power-down operating point
echo "case release: PD falls at 20 us"
alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
alter @vpd[pwl] = [ 0 $&supply 20u $&supply 20.1u 0 ]
tran 0.5u 170u 0 0.5u
let event = 20u
let final = time[length(time) - 1]
let reference = $reference_value
let band = 0.05 * reference
let outside = abs(i(vsense) - reference) gt band
let last_out = vecmax(outside * (time ge event) * time)
let entered = vecmin(time + (time le last_out))
if last_out >= final
  let release_us = (final - event) * 1e6
  echo "release is a lower bound: the bias had not settled by the end of the run"
else
  if last_out < event
    let release_us = 0
  else
    let release_us = (entered - event) * 1e6
  end
end
echo "release_us = $&release_us"
let worst = $worst_value
if release_us > worst
  let worst = release_us
end

echo "settle_us = $&worst"
.endc
.end
