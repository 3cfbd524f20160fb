PHOQ wake sequence and settle timer
.include spice/bias.spice
.include spice/wake.spice

* trim pins from the code
.include benches/trim_pins.spice
.csparam supply={vdd}

* separate supplies, so that the wake block current can be read alone
vsupply vdd 0 dc {vdd}
vsupplywake vddwake 0 dc {vdd}
vground vss 0 dc 0
vreference vref 0 dc {vdd/2}
vsense isense 0 dc 1.0

* PD released at 20 us; a full power-down from 450 to 460 us, then a
* 2 us pulse at 500 us, inside the second window
vpd pdsrc 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 20.1u 0 450u 0 450.1u {vdd} 460u {vdd} 460.1u 0
+ 500u 0 500.1u {vdd} 502u {vdd} 502.1u 0)
rpd pdsrc pd 1k

xbias vdd vss pdi pdb trim0 trim1 trim2 trim3 vbp isense bias
xwake vddwake vss pd vbp pdi pdb hold holdb settle settleb mute muteb wake

* gate line load: 138 op-amp bias units (twelve in each op-amp, six in the
* reference buffer) and the wire
xunits vdd vbp vdd vdd sg13_hv_pmos w=1380u l=2u ng=138 as=263.7p ad=263.7p ps=1442.8u pd=1442.8u
xwirevbp vbp vss cparasitic c=200f

* control loads: ten section switch gates and the wire on each line
* The ideal reference only sets their channels; this bench holds no pole network.
xloadhold vref hold vref vss sg13_hv_nmos w=10u l=20u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xloadholdb vref holdb vref vss sg13_hv_nmos w=10u l=20u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xloadsettle vref settle vref vss sg13_hv_nmos w=10u l=20u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xloadsettleb vref settleb vref vss sg13_hv_nmos w=10u l=20u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xwirehold hold vss cparasitic c=200f
xwireholdb holdb vss cparasitic c=200f
xwiresettle settle vss cparasitic c=200f
xwiresettleb settleb vss cparasitic c=200f
xloadmute vref mute vref vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadmuteb vref muteb vref vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference buffer gates on the PD lines: its tie switch and enable inverter
xloadpdi vref pdi vref vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadpdbn vref pdb vref vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadpdbp vref pdb vref vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
save v(vbp) v(hold) v(holdb) v(settle) v(settleb) v(mute) v(muteb) v(xwake.ramp) i(vsupply) i(vsupplywake) i(vsense)
tran 0.2u 900u
let half = supply / 2
let failed = 0

* window from the first release
meas tran fall1 when v(settle)=half fall=1 from=20u
let window_us = (fall1 - 20u) * 1e6
if window_us < 0
  let failed = failed + 1
end

* A full power-down must end the settle phase, and the pulse at 500 us
* must restart the window rather than end it early.
meas tran fall2 when v(settle)=half fall=1 from=460u
let held_us = (fall2 - 460u) * 1e6
meas tran fall3 when v(settle)=half fall=1 from=503u
let restart_us = (fall3 - 502u) * 1e6

* phase table: power-down at 15 us, settle at 60 us, active at 420 us
let phase_errors = 0
meas tran pd_hold find v(hold) at=15u
meas tran pd_holdb find v(holdb) at=15u
meas tran pd_settle find v(settle) at=15u
meas tran pd_settleb find v(settleb) at=15u
meas tran pd_mute find v(mute) at=15u
meas tran pd_muteb find v(muteb) at=15u
meas tran st_hold find v(hold) at=60u
meas tran st_holdb find v(holdb) at=60u
meas tran st_settle find v(settle) at=60u
meas tran st_settleb find v(settleb) at=60u
meas tran st_mute find v(mute) at=60u
meas tran st_muteb find v(muteb) at=60u
meas tran on_hold find v(hold) at=420u
meas tran on_holdb find v(holdb) at=420u
meas tran on_settle find v(settle) at=420u
meas tran on_settleb find v(settleb) at=420u
meas tran on_mute find v(mute) at=420u
meas tran on_muteb find v(muteb) at=420u
let expect_high = vector(18)
let seen = vector(18)
let expect_high[0] = 1
let expect_high[1] = 0
let expect_high[2] = 0
let expect_high[3] = 1
let expect_high[4] = 1
let expect_high[5] = 0
let expect_high[6] = 0
let expect_high[7] = 1
let expect_high[8] = 1
let expect_high[9] = 0
let expect_high[10] = 1
let expect_high[11] = 0
let expect_high[12] = 0
let expect_high[13] = 1
let expect_high[14] = 0
let expect_high[15] = 1
let expect_high[16] = 0
let expect_high[17] = 1
let seen[0] = pd_hold
let seen[1] = pd_holdb
let seen[2] = pd_settle
let seen[3] = pd_settleb
let seen[4] = pd_mute
let seen[5] = pd_muteb
let seen[6] = st_hold
let seen[7] = st_holdb
let seen[8] = st_settle
let seen[9] = st_settleb
let seen[10] = st_mute
let seen[11] = st_muteb
let seen[12] = on_hold
let seen[13] = on_holdb
let seen[14] = on_settle
let seen[15] = on_settleb
let seen[16] = on_mute
let seen[17] = on_muteb
let k = 0
while k < 18
  if expect_high[k] = 1
    if seen[k] < 0.9 * supply
      let phase_errors = phase_errors + 1
    end
  else
    if seen[k] > 0.1 * supply
      let phase_errors = phase_errors + 1
    end
  end
  let k = k + 1
end

* currents: power-down before release, active long after the window
meas tran pd_bias avg i(vsupply) from=5u to=20u
meas tran pd_wake avg i(vsupplywake) from=5u to=20u
meas tran pd_sense avg i(vsense) from=5u to=20u
meas tran pd_vbp find v(vbp) at=15u
meas tran on_bias avg i(vsupply) from=400u to=450u
meas tran on_wake avg i(vsupplywake) from=400u to=450u
meas tran on_sense avg i(vsense) from=400u to=450u
let pd_na = -(pd_bias + pd_wake) * 1e9
let active_ua = -(on_bias + on_wake) * 1e6
let wake_ua = -on_wake * 1e6
let sense_ua = on_sense * 1e6
let pd_sense_na = pd_sense * 1e9
let pd_vbp_v = pd_vbp

echo "window_us = $&window_us"
echo "restart_us = $&restart_us"
echo "held_us = $&held_us"
echo "phase_errors = $&phase_errors"
echo "sense_ua = $&sense_ua"
echo "active_ua = $&active_ua"
echo "wake_ua = $&wake_ua"
echo "pd_na = $&pd_na"
echo "pd_sense_na = $&pd_sense_na"
echo "pd_vbp_v = $&pd_vbp_v"
.endc
.end
