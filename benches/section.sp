PHOQ slowest section alone: pole, gain and offset

* corner (typical when run on its own)
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=3.3

.include ../spice/opamp.spice
.include ../spice/section.spice
.include ../spice/sections.spice
.option method=gear reltol=1e-4

* Skip the direct operating point, which meets a singular matrix at -40 C
.option noopiter

* supplies, the section on its own source for its current
vsupply vdd 0 dc {vdd}
vsection vdds vdd dc 0
vground vss 0 dc 0
vmid vref 0 dc {vdd/2}

* bias line from one diode-connected unit and an ideal 5 uA sink
xbias vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
ibias vbp 0 dc 5u

* hold and settle released
vhold hold 0 dc 0
vholdb holdb 0 dc {vdd}
vsettle settle 0 dc 0
vsettleb settleb 0 dc {vdd}

* section q1 from a low-impedance source, loaded with section q2
vinput in 0 dc {vdd/2} ac 1
xdut in out vref hold holdb settle settleb vbp vdds vss section_q1
xwelldut in vss well_q1
xnext out next vref hold holdb settle settleb vbp vdd vss section_q2
xwellnext out vss well_q2

.control
* read offset and supply current
op
let offset_mv = 1000*(v(out)-v(in))
let supply_ua = -1e6*i(vsection)

* sweep around the pole
ac dec 2000 10 200
let cap_phase = 180/pi*cph(v(xdut.cap))
let gain_db = db(v(out))
let out_phase = 180/pi*cph(v(out))
meas ac pole_hz when cap_phase=-45
meas ac pole_gain_db find gain_db when cap_phase=-45
meas ac pole_out_phase find out_phase when cap_phase=-45
if (pole_hz > 0)
  echo "pole_hz = $&pole_hz"
  echo "pole_gain_db = $&pole_gain_db"
  echo "pole_out_phase_deg = $&pole_out_phase"
  echo "offset_mv = $&op1.offset_mv"
  echo "supply_ua = $&op1.supply_ua"
else
  echo "measurement failed"
  quit 1
end
quit 0
.endc
.end
