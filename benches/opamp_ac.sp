PHOQ op-amp open-loop gain, phase margin, offset and supply current

* corner (typical when run on its own)
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3

.include ../spice/opamp.spice
.option method=gear reltol=1e-4

* supplies, the op-amp on its own source for its current
vsupply vdd 0 dc {vdd}
vamp vdda vdd dc 0
vground vss 0 dc 0

* bias line from one diode-connected unit and an ideal 5 uA sink
xbias vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
ibias vbp 0 dc 5u

* follower closed at DC, open at AC through the huge inductor
vinput inp 0 dc {vdd/2} ac 1
xamp inp inn out vbp vss vdda vss opamp
lfeedback out inn 1e9
cground inn 0 1

* output load, 5 pF and 100 kOhm to vdd/2
vmid mid 0 dc {vdd/2}
cload out 0 5p
rload out mid 100k

.control
* read operating point, offset and supply current
op
let offset_mv = 1000*(v(out)-v(inp))
let supply_ua = -1e6*i(vamp)
print offset_mv supply_ua

* sweep the loop gain
ac dec 50 1 1e9
let gain_db = db(v(out))
let phase_deg = 180/pi*cph(v(out))
meas ac a0_db find gain_db at=1
meas ac gbw_hz when gain_db=0
meas ac phase_at_gbw find phase_deg when gain_db=0
if (a0_db > 0) & (gbw_hz > 0)
  let pm_deg = 180 + phase_at_gbw
  echo "a0_db = $&a0_db"
  let gbw_mhz = gbw_hz/1e6
  echo "gbw_mhz = $&gbw_mhz"
  echo "pm_deg = $&pm_deg"
  echo "offset_mv = $&op1.offset_mv"
  echo "offset_budget_mv = 0.5"
  echo "supply_ua = $&op1.supply_ua"
else
  echo "measurement failed"
  quit 1
end
quit 0
.endc
.end
