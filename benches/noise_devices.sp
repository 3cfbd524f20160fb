PHOQ thermal noise of a pole resistor unit and the switches against 4kTR
.include spice/section.spice

* supply and mid-rail
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vmid mid 0 dc {vdd/2}

* Drive each device from an AC current source at mid-rail, so that its own
* impedance turns its noise current into the node's noise voltage.
ipole pole mid dc 0 ac 1
xpole pole mid vss rhigh w=0.5u l=297u b=0

igain gain mid dc 0 ac 1
xgain gain mid vss rhigh w=4.4u l=500u b=0

* input switch of the buffer, closed
iinput input mid dc 0 ac 1
xinputn input vdd mid vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinputp input vss mid vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* settle switch of a section, closed
isettle settle mid dc 0 ac 1
xsettle settle mid mid vss vdd vdd vss vdd vss section_switches

.control
op
set wr_singlescale
set wr_vecnames
option numdgt=12

* impedance of each device at 1 kHz
ac lin 1 1k 1k
let zpole = mag(v(pole))
let zgain = mag(v(gain))
let zinput = mag(v(input))
let zsettle = mag(v(settle))
echo "ohm_pole = $&zpole"
echo "ohm_gain = $&zgain"
echo "ohm_input = $&zinput"
echo "ohm_settle = $&zsettle"

* noise voltage of each device at 1 kHz
noise v(pole) ipole lin 1 1k 1k
echo "density_pole = $&onoise_spectrum"
noise v(gain) igain lin 1 1k 1k
echo "density_gain = $&onoise_spectrum"
noise v(input) iinput lin 1 1k 1k
echo "density_input = $&onoise_spectrum"
noise v(settle) isettle lin 1 1k 1k
echo "density_settle = $&onoise_spectrum"
.endc
.end
