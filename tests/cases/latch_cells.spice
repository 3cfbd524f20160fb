* Cross-coupled latch of sg13_hv inverters
.subckt inverter in out vdd vss
xn out in vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp out in vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends inverter
