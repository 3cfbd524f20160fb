PHOQ gain pair match of the drawn section i1

* supplies
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vmid vref 0 dc {vdd/2}

* bias line from one diode-connected unit and the 5 uA unit current
xbias vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
ibias vbp 0 dc 5u

* hold on, so the capacitor node sits at VREF, settle off
vhold hold 0 dc {vdd}
vholdb holdb 0 dc 0
vsettle settle 0 dc 0
vsettleb settleb 0 dc {vdd}

* input 100 mV below VREF, output into the next section's R1 and its wiring
vinput in 0 dc {vdd/2-0.1}
xdut in out vref hold holdb settle settleb vbp vdd vss section_i1
rnext out vref 38k
cnext out 0 1p

.control
op
* R2/R1 from the currents through both, which are equal; inn is labelled in the layout
let ratio = (v(out)-v(xdut.inn))/(v(xdut.inn)-v(in))
let ratio_error_pct = 100*abs(ratio-1)
if (abs(v(xdut.inn)-v(in)) > 0.05)
  echo "ratio_error_pct = $&ratio_error_pct"
else
  echo "inverting input did not settle near the input"
  quit 1
end
quit 0
.endc
.end
