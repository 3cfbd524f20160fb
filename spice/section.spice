* PHOQ section common parts

* Gain pair R1 = R2, the same in every section
* Five parallel units of 4.4 x 500 um a side: 31.4 kOhm at typical and 11000 um2 for
* matching. The short, wide units keep the pair's body pole at least five times over
* the op-amp crossover at slow_cold with the 4.38 pF Miller capacitor.
.subckt section_gain in out inn vss
xr1a in inn vss rhigh w=4.4u l=500u b=0
xr1b in inn vss rhigh w=4.4u l=500u b=0
xr1c in inn vss rhigh w=4.4u l=500u b=0
xr1d in inn vss rhigh w=4.4u l=500u b=0
xr1e in inn vss rhigh w=4.4u l=500u b=0
xr2a out inn vss rhigh w=4.4u l=500u b=0
xr2b out inn vss rhigh w=4.4u l=500u b=0
xr2c out inn vss rhigh w=4.4u l=500u b=0
xr2d out inn vss rhigh w=4.4u l=500u b=0
xr2e out inn vss rhigh w=4.4u l=500u b=0
.ends section_gain

* Hold and settle switches, transmission gates
* A lone NMOS spans 4.3 to 1 over +-0.2 V at slow_cold, because its body effect at
* VREF leaves it near threshold. The PMOS at three times the NMOS width flattens the
* sum, so each gate stays within 23 to 44 kOhm at every corner.
.subckt section_switches in cap vref hold holdb settle settleb vdd vss
* hold, capacitor node to VREF; L of 6.5 um sets 23 to 44 kOhm, PMOS 3x wider to balance
xholdn cap hold vref vss sg13_hv_nmos w=2u l=6.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xholdp cap holdb vref vdd sg13_hv_pmos w=6u l=6.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* settle, across the pole resistor; same sizes as hold
xsettlen in settle cap vss sg13_hv_nmos w=2u l=6.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsettlep in settleb cap vdd sg13_hv_pmos w=6u l=6.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends section_switches
