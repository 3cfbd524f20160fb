PHOQ trim search on the bias block alone
.include benches/bias_line.spice

* power-down, released at 2 us
vpd pd 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)
vpdb pdb 0 dc 0 pwl(0 0 2u 0 2.1u {vdd})

.control
save i(vsense)
tran 0.2u 100u
meas tran sense avg i(vsense) from=80u to=100u
echo "sense = $&sense"
.endc
.end
