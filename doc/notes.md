# Design notes

Each design failure met on the way is kept here with its cause and fix.

## Work lost with an interrupted machine

The first cuts of the op-amp, bias, wake and section blocks were started together and lost when their machine was shut down before anything was committed. Cause: work was kept uncommitted for too long. Fix: each block is now committed as soon as its own bench runs.

## Sections and poles

Each all-pass section is a lag section, H = (1 - sRC)/(1 + sRC). The input reaches the capacitor node (`cap`, the op-amp's non-inverting input) through the pole resistor, and the capacitor returns to VREF. The gain pair R1 = R2 closes the op-amp around its inverting input (`inn`). The common parts (gain pair and switches) are hand-written in `spice/section.spice`. The ten sections and their pole resistors are written by `phoq/poles.py` into `spice/sections.spice`, which you must not edit by hand. Run `make poles` to place the poles, tune every section at typical and rewrite the file. It takes under a minute.

### Pole placement

The ten poles minimise the worst ideal I/Q phase error over 150 Hz to 6 kHz. An SLSQP search on a grid finds the shape, then a Remez exchange of at most 20 rounds levels the ripple exactly. The ideal pair leaves 78.44 dB over the design band. Sorted poles alternate between the chains, and the Q chain takes the lowest one, so I leads Q by 90 degrees. Each chain runs from its lowest pole to its highest.

| Section | Pole (Hz) | Section | Pole (Hz) |
|---|---|---|---|
| q1 | 38.479 | i1 | 125.574 |
| q2 | 245.784 | i2 | 431.004 |
| q3 | 731.178 | i3 | 1230.891 |
| q4 | 2088.148 | i4 | 3661.747 |
| q5 | 7167.087 | i5 | 23389.485 |

### Pole networks

The whole macro may hold at most 174,800 um2 of MIM, the kit's recommendation for a whole chip (rule MIM.gR). `make poles` counts the MIM of every other capacitor from the netlists (twelve 54 x 54 um Miller capacitors, the settle timer and the small capacitors of the bias and wake blocks, 39,452 um2) and gives the pole capacitors what is left, 150 cells of 30 x 30 um (135,000 um2). It prints the total, 174,452 um2, and fails over the limit. The first build took 519 cells, with the body capacitance of each pole resistor held at 0.4% of its capacitor.

With 3.4 times less capacitance each pole resistor is 3.4 times longer, and its body capacitance would be about 4% of the capacitor. The rhigh model lumps the body capacitance at both unit ends (90 aF/um2 of area plus 25 aF/um of perimeter at each end). Spread along the resistor it turns the section into a distributed line whose shape no pole shift can correct. The first units of each pole resistor therefore lie over an n-well tied to the section input, so that their body capacitance returns to the input instead of the substrate. To first order in the body ratio e, the capacitor node then follows 1/(1 + s tau (1 + e a) + e (a - 1/3) (s tau)^2), where a = (1 - f^2)/2 and f is the share of the length over the well. The shape term vanishes at f = 1/sqrt(3), and the remaining pole shift is tuned out with the last unit.

The cells are shared out in two steps. Each section first takes the fewest cells for which a resistor with the matching area (W L of at least 1300 um2) keeps its body under 4.0% of C. The rest go one at a time to the section of the noisier chain where they cut that chain's in-band noise most. A pole resistor's noise at its section output is 4kT/C times its share in the band, (atan(3 kHz/p) - atan(300 Hz/p)) up to a constant, and later sections pass it on at unit gain. Each resistor is then widened until its body is exactly 4.0% of its C, so that the corners of body and MIM capacitance move every pole alike. Its units are cut so that whole units make up 1/sqrt(3) of the length, with a last unit of 0.3 to 0.8 of a unit for the tuning. Each well's junction with the substrate (0.25 to 2.28 pF at zero bias, from the area and perimeter figures of the kit's isolation-box n-well diode) is a `well_NAME` subcircuit beside its section in the top netlist and every bench that holds sections, because extraction leaves it out. The zero-bias value overstates the load at the well's working bias of about VDD/2, which is the safe side for the op-amps that drive it.

| Section | Width (um) | Units + last | Unit (um) | Last (um) | Over the well | W L (um2) | R (MOhm) | Cells | C (pF) | Body to substrate / C (%) | Pole error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| i1 | 0.51 | 42 + 1 | 296.995 | 164.955 | 25 (58.7%) | 6446 | 40.0 | 23 | 31.2 | 1.63 | 0.0000 (extracted) |
| i2 | 0.54 | 27 + 1 | 255.895 | 73.645 | 16 (58.6%) | 3771 | 20.6 | 13 | 17.6 | 1.63 | -0.0024 |
| i3 | 0.915 | 17 + 1 | 281.925 | 14.54 | 10 (58.6%) | 4399 | 7.83 | 12 | 16.3 | 1.63 | -0.0025 |
| i4 | 1.39 | 10 + 1 | 297.355 | 67.205 | 6 (58.7%) | 4227 | 3.16 | 10 | 13.5 | 1.63 | -0.0026 |
| i5 | 1.405 | 8 + 1 | 141.255 | 67.705 | 5 (59.0%) | 1683 | 1.23 | 4 | 5.4 | 1.62 | -0.0029 |
| q1 | 0.505 | 78 + 1 | 292.06 | 166.665 | 46 (58.5%) | 11588 | 73.4 | 41 | 55.5 | 1.64 | -0.0022 |
| q2 | 0.53 | 34 + 1 | 268.55 | 35.035 | 20 (58.6%) | 4858 | 27.7 | 17 | 23.0 | 1.62 | -0.0023 |
| q3 | 0.675 | 20 + 1 | 281.825 | 130.06 | 12 (58.6%) | 3892 | 13.2 | 12 | 16.3 | 1.63 | -0.0024 |
| q4 | 1.125 | 15 + 1 | 252.095 | 86.18 | 9 (58.7%) | 4351 | 5.03 | 11 | 14.9 | 1.63 | -0.0025 |
| q5 | 1.355 | 8 + 1 | 253.48 | 129.61 | 5 (58.7%) | 2923 | 2.30 | 7 | 9.5 | 1.62 | -0.0027 |

These come from `make poles` at commit df0bacf. R is the script's estimate from the sheet resistance. The body column is simulated, with the section input and output driven together, so it holds only the units over the substrate (the 42% of the 4.0%). The pole error is simulated at typical against a goal of 0.05%, and i1's on its extraction (see "Pole of the drawn section"). The same sections at slow_cold and fast_hot move every pole by 0.6262 and 1.6919 times, with a spread between sections of 0.039% and 0.247%. The chain check reads 70.30, 72.90 and 66.99 dB at typical, slow_cold and fast_hot.

### Gain pair and switches

R1 and R2 are each five parallel rhigh units of 4.4 x 500 um (31.4 kOhm at typical, 11000 um2, about 1.0 pF of body capacitance). Every section uses the same pair. The first build used units of 4 x 550 um, which put the pair's body pole only 4.43 times over the crossover at slow_cold once the Miller capacitor shrank to 4.38 pF. The shorter, wider units keep W L and raise that pole about 22%.

The hold switch (capacitor node to VREF) and the settle switch (across the pole resistor) are transmission gates of an NMOS of 2/6.5 um and a PMOS of 6/6.5 um. A lone NMOS has its body effect at VREF and sits close to threshold, so its resistance spans 4.3 to 1 over VREF plus or minus 0.2 V at slow_cold. The wider PMOS flattens the sum. The table gives the simulated resistance of either switch.

| Corner | VREF - 0.2 V | VREF | VREF + 0.2 V |
|---|---|---|---|
| typical (tt, 27 C, 3.3 V) | 26.7 kOhm | 28.7 kOhm | 30.0 kOhm |
| slow_cold (ss, -40 C, 3.0 V) | 32.1 kOhm | 42.7 kOhm | 44.1 kOhm |
| fast_hot (ff, 85 C, 3.6 V) | 22.8 kOhm | 23.5 kOhm | 24.2 kOhm |

### Wire loads

Wire loads are estimated as Metal2 at 0.08 fF/um and placed with the kit's `cparasitic` cell. The capacitor node gets the side of its cell array plus 200 um (30 to 45 fF), the input net 300 um, and the output and inverting input 150 um each. The short straps between pole resistor units are left out.

### Chain check

Both chains of five are run from one ideal AC source at VREF, with the bias from an ideal 5 uA diode and each output into 5 pF and 100 kOhm to VREF. The worst suppression from 300 Hz to 3 kHz at 50 points a decade is given below. This is a block check, not the macro's sideband bench.

| Corner | Worst suppression | At |
|---|---|---|
| typical | 70.30 dB | 361 Hz |
| slow_cold (mos_ss, res_wcs, cap_wcs, -40 C, 3.0 V) | 72.90 dB | 361 Hz |
| fast_hot (mos_ff, res_bcs, cap_bcs, 85 C, 3.6 V) | 66.99 dB | 627 Hz |

These come from `make poles` at commit df0bacf, on the reduced network (the first build read 66.86, 65.91 and 69.36 dB).

`benches/section.sp` runs section q1 alone at typical, loaded with q2. It reads a pole of 38.478 Hz, -0.004 dB of gain and -90.01 degrees at the pole, 0.005 mV of offset and 60.2 uA (run at commit 3a01f3d).

In the first build a transient of section q5 alone (then the smallest capacitor, 43 pF) with its input 20 mV off VREF through 10 kOhm, hold released and then a 100 us settle window, left the capacitor node 0.09 mV off its settled value just after release. Charge injection from the switches is therefore small.

### Failures met

| Failure | Cause | Fix |
|---|---|---|
| The Remez exchange on the pole set found 3 error extrema instead of 11 and could not start. | A geometric spread of ten poles does not centre the phase difference on 90 degrees, so the start was too far off. | An epigraph SLSQP on a grid runs first and the exchange only levels its result. |
| Every first tuning round put the pole 0.34 to 0.41% low. | Op-amp input, switch junction, wire and rhigh body capacitance add to the cells. | The script corrects the last unit from the measured error and lands within 0.002% in the second round. |
| An NMOS-only switch of 1/20 um read 217 to 930 kOhm over plus or minus 0.2 V at slow_cold. | Its body effect at VREF leaves it near threshold, so the resistance swings with the node voltage. | A transmission gate with the PMOS three times wider holds every corner within 23 to 44 kOhm. |
| The pole benches at slow_cold printed "singular matrix" and the run was counted as failed. | At -40 C the direct operating-point iteration meets a singular matrix before gmin stepping recovers it. | The section benches set `.option noopiter`, so they go straight to gmin stepping. Other benches at -40 C can meet the same warning. |

## Bias and wake

### Bias core

The core is a beta multiplier in weak inversion. Two NMOS devices of 44/2 um and 8 x 44/2 um (K = 8) share their gate, with their bodies at VSS, so the wide device's source sits at UT ln K above ground whatever the slope factor. That voltage across one rhigh unit of 2 x 183 um (about 130 kOhm at typical) sets the core current near 0.43 uA per branch. A PMOS mirror of 2/8 um closes the loop. The wide device has an NMOS cascode, so its drain no longer follows the supply. The cascode gate line (`vcn`) is a diode stacked on the unit sink diode.

A third PMOS copy feeds two unit sinks (NMOS 2/8 um each, near gm/ID 9 for matching), whose gate line drives the trim array. The trimmed sink is 16 fixed units plus 1, 2, 4 and 8 units switched by TRIM[3:0], summed under one NMOS cascode into the gate line diode (`vbp`, one op-amp bias unit of 10/2 um). At the target code of 7 the sink is 23 units, or 11.5 times the core current.

ISENSE is a second 10/2 um unit from `vbp` with a PMOS cascode. The cascode gate comes from two stacked diodes at the density of the gate line diode, so the copy's drain sits within 50 mV of `vbp` and the pin voltage does not reach it.

The bias draws 11.8 uA at typical and 3.3 V, including the 5 uA sense leg.

### Start-up

The start-up device is an NMOS (1/2 um) from the PMOS gate line to VSS, gated by node `x` of a small latch. In the start state `x` is high and the device pulls the PMOS gates down. Once the core runs, copies of the core current pull `x` low and `y` high, the latch flips and the start-up device turns off. In the running state every latch device is either off or carries no current, so the start-up circuit draws only leakage. MIM capacitors of 96 fF tie `x` to VDD and `y` to VSS, so that a supply ramp from zero leaves the latch in its start state. Power-down forces the start state again. Two further capacitors of 150 fF hold the core gates at their off levels during a ramp, so that only the start-up device can start the core.

Note that the latch with the core off in its running state is a second DC solution. It is held by leakage only, and no ramp or PD release reaches it, but an operating point can. Take bias currents from a transient, as every bench here does.

### Power-down

With PD high, PMOS clamps pull the PMOS gate line, `vbp` and `x` to VDD, and NMOS clamps pull the unit and core gate lines and `y` to VSS. The start-up path is opened by a series NMOS gated by PDB. Every path from VDD to VSS then holds an off device of at least 1 um length (core and unit NMOS of 2 and 8 um, PMOS mirror of 8 um, sense copy of 2 um, logic of 1 um).

### Wake control

PD is buffered into PDI and PDB for the bias. HOLD and HOLDB come from their own drivers (PMOS 6/1 um, NMOS 3/1 um, for about 0.7 pF each), as do SETTLE and SETTLEB. MUTE and MUTEB use minimum drivers.

The settle timer is a PMOS of 1/10 um on `vbp` (about 1/50 of a bias unit, 0.1 uA at typical) charging a 64 x 64 um MIM capacitor (6.1 pF) from zero. PDI resets it through an NMOS of 2/1 um, so a PD pulse during the window restarts the sequence. A CMOS Schmitt trigger with 2 um and 4 um devices ends the window, which keeps its crossbar current to a few microamps while the ramp passes. When the ramp reaches VDD the mirror runs out of headroom, so the timer draws nothing after the window. The logic is as follows.

| Signal | Function |
|---|---|
| HOLD | PD |
| SETTLE | not PD and timer running |
| MUTE | PD or timer running |

### Results

The trim table comes from `benches/bias.sp` run at 27 C at each process corner (a second `.temp 27` card after the corner's header), with the code chosen at 3.3 V. The tables of this section were run with the first core resistor of 175 um and the target at code 6. The move to 183 um and code 7 is described under Trim range below.

| Process | Untrimmed at code 6 | Ratio to target | Code | Error at 3.0 V | Error at 3.3 V | Error at 3.6 V |
|---|---|---|---|---|---|---|
| tt, res and cap typical | 4.994 uA | 0.999 | 6 | 0.18% | 0.11% | 0.03% |
| ss, res and cap wcs | 3.969 uA | 0.794 | 12 | 0.89% | 0.96% | 1.04% |
| ff, res and cap bcs | 6.732 uA | 1.346 | 0 | 2.07% | 2.00% | 1.91% |

The supply moves the trimmed current by at most 0.16% from 3.0 to 3.6 V. The untrimmed spread follows rhigh, so F = 16 and the target at code 6 stand. Note that fast_hot is close to the top of the range: code 0 reaches a ratio of 1.375, so an untrimmed current 2% higher would no longer trim into 3.2%.

`benches/timer.sp` runs the bias and wake blocks with their real gate loads at the code chosen for the process at 27 C. Currents are averaged over the power-down before release and long after the window, and include the sense leg.

| Corner | Code | Window | Restarted window | Active, bias and wake | Wake alone | Power-down |
|---|---|---|---|---|---|---|
| typical | 6 | 111.3 us | 111.6 us | 11.81 uA | 4 pA | 0.008 nA |
| slow_cold | 12 | 164.8 us | 164.8 us | 7.70 uA | 0.5 pA | 0.00004 nA |
| slow_cold at 3.6 V | 12 | 190.6 us | 190.9 us | 7.71 uA | 0.2 nA | 0.0001 nA |
| fast_hot | 0 | 82.0 us | 81.8 us | 16.82 uA | 0.3 nA | 0.65 nA |
| fast_hot at 3.0 V | 0 | 70.1 us | 69.8 us | 16.79 uA | 0.2 nA | 0.36 nA |

Every phase level was checked in each run (power-down at 15 us, settle at 60 us, active at 420 us). The window depends on the trim. At code 6, fast_hot gives 58.6 us and slow_cold 212.4 us.

`benches/startup.sp` times each case from the supply reaching its final value or PD falling. The settled current comes from the active operating point, held for 200 us in a transient to show that it is stable. The end of each case is not used, because a bias stuck at zero would read as settled there.

| Corner | Code | 10 us ramp | 1 ms ramp | PD release | settle_us |
|---|---|---|---|---|---|
| typical | 6 | 0.37 us | 0 | 2.00 us | 2.00 |
| slow_cold | 12 | 0.90 us | 0 | 2.36 us | 2.36 |
| slow_cold at 3.6 V | 12 | 1.06 us | 0 | 2.25 us | 2.25 |
| fast_hot | 0 | 0 | 0 | 1.70 us | 1.70 |
| fast_hot at 3.0 V | 0 | 0 | 0 | 1.74 us | 1.74 |

With the start-up device removed, the release case stays at zero and prints the 150 us lower bound at all three corners. The ramp cases also stay at zero at typical and slow_cold. At fast_hot the core starts from leakage after 93 us in the 10 us ramp and within the 1 ms ramp, because the weak-inversion loop has a gain of K at zero current. The release case still catches the missing device there.

During a supply ramp from zero the pin held at 1.0 V forward-biases the drain of the sense cascode into the n-well while VDD is under 1 V. The bench reads up to 0.13 mA out of the pin at the start of the 1 ms ramp. This is a bench condition, not an operating one.

Not run yet: mismatch of the bias and trim, the bias inside the whole macro at slow_cold and fast_hot (the trim search there stops on the operating point, see below), and the remaining crossings of process and temperature.

### Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first cut moved the trimmed current by 1.15% from 3.0 to 3.6 V. | The unit sinks drained straight into `vbp`, which follows the supply, and the wide core device had only 90 mV of drain voltage under a cascode gated from the unit line. | A stacked diode gives a cascode gate line near 1.5 V. It cascodes the wide core device and the summed trim sinks, and the supply effect fell to 0.16%. |
| The settle window was 61 us at fast_hot with 3.0 V. | The trigger threshold follows the supply, and the window scales with it. | The timer capacitor grew from 5.4 to 6.1 pF (111.3 us at typical, 70.1 us at that crossing). |
| The timer bench stopped at fast_hot with a time step too small on SETTLEB at the end of the window. | The regenerative edge of the Schmitt trigger switched every following gate at once. | A 54 fF MIM capacitor on the trigger output slows the edge. Runs at five corner and supply points then passed. |
| The trim search on the whole macro failed at slow_cold and fast_hot, and at fast_hot it read 6.8 pA for 9 of the 16 codes. | The operating point of the macro fails, and ngspice falls back to a transient operating point that uses the PD source's value at time zero (VDD), so the bias is in power-down. The same deck with PD at a plain 0 V lands on the running bias (6.73 uA). | The search now reads the current from one transient (see Integration below). |

## Integration

Every macro bench is a plain deck around `benches/fixture.spice`, run by `phoq/bench.py` or `phoq/trim.py` at the code that the trim search picks for the same part. The search runs the bias block alone (`benches/trim_search.sp`), with the gate line loaded as in the macro. PD is released at 2 us, the bias is given 100 us to start, and the trim pins then step through the sixteen codes in 20 us slots of one transient, which takes a few seconds.

The bias is the first instance of the macro, of every bench and of the search deck. ngspice draws mismatch in instance order, so a sample then draws the same bias devices in the search and in the bench. A bench that runs at 27 C and 3.3 V checks this, and fails if its sense current at the chosen code differs from the search's by more than 0.2%. On typical sample 7, transients of the bias alone and of the macro (trim bench, schematic netlists, run by hand) both read 5.09052 uA at code 6.

### Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first trim search, an operating point per code, read 5.37 uA at code 6 on the macro at typical, against 4.99 uA from a transient after PD release. | Gmin and source stepping failed, and ngspice's transient fallback left the start-up device injecting into the core. | The search reads the current from a transient after PD release. A bench whose figures rest on an active operating point fails when ngspice needs the transient fallback. |
| The search by operating points took 4.5 minutes on the loop bench. | Sixteen operating points of a circuit with three copies of the chains, each through gmin stepping. | One transient with the trim pins stepped through the codes takes about a minute there and 5 s on the macro. |
| The sideband bench at slow_cold stopped on the operating point. | At -40 C gmin stepping ran out of iterations, and the fallback left the settle timer running (SETTLE and MUTE high). | `noopiter itl1=2000` in the sign-off options. |
| Eleven of thirty mismatch samples of the sideband bench, and one wake sample, stopped on the active operating point. | The same fallback, with a singular matrix at an inner pole resistor node during gmin stepping. | An active operating point that needs the fallback is run again with KLU, then with 10 TOhm from each node to ground, then with both. These change only the numerical path, and the accepted point is a converged one. |
| After the bias was moved first in the macro, typical sample 9 of the sideband bench stopped on its operating point with every aid. | A singular matrix in the wake block during gmin stepping, for this draw of devices. | A nodeset of the timer ramp at VDD, its active level, joins the aids (first in the order since, see below). It only guides the first Newton steps, and the sample then read 50.6 dB in the sideband bench on the schematic netlists. |
| With the drawn section's extraction in the macro, the wake reference at typical and at typical sample 2 ran for over 15 minutes after its first operating point failed. | The next aid was KLU alone, which did not finish. | The ramp nodeset is now the first aid, and the same deck reached its operating point in 6 s. |
| At the loads_to_vss crossing the sideband and wake benches stopped without trying any aid. | The transient fallback itself failed, and the aids were tried only after a fallback that succeeded. | A failed fallback of an active operating point is retried with the aids as well. |
| A crossing corner that returned the output loads to VSS ran with them on VREF. | The fixture's default `.param loads_to_vss=0` came after the corner's value in the header, and the last `.param` wins. | The command benches repeat the corner's own `.param` cards after the bench circuit. |
| The first clean-clone run after the includes were put in line failed its sideband and wake runs at typical with a .nodeset syntax error. | The nodeset took the macro's own wake instance, inside the phoq subcircuit, as a top-level one and named a node the bench does not have. | Only top-level lines are searched for the wake instance, and a test covers every macro bench. |
| With the reference buffer's two loops added, the loop bench took 16 to 18 minutes a corner, and the whole sign-off of the macro 34 minutes. | Every AC sweep of ngspice solves its operating point again by gmin stepping, and the one deck held all eight loops, 49 section copies, for 16 sweeps. | Each loop group has its own deck (`benches/loop_*.sp`), and the reference buffer's loops share the chains of the input buffer's. The loop bench takes 38 s at slow_cold, and the whole clean-clone CI run 12.2 minutes. |
| The sideband bench simulated the same AC twice on most mismatch samples. | The before-trim AC at the target code was always run, also when the search chose that code. | The AC before trim is taken for the one after when the codes are equal. |

## Reference buffer

Every pole capacitor returns to VREFI, an on-chip copy of the VREF pin made by `spice/refbuf.spice`, and the hold switches hold each capacitor at VREFI. The pin feeds only the buffer's input, its tie switch and the mute switch of the input buffer. Returned straight to the pin, the capacitors' signal current needs a stiff reference: at typical a pin fed through 100 Ohm left 59.8 dB, through 1 kOhm 40.3 dB, and from a 100 kOhm divider with 470 nF 39.0 dB. Every macro bench now feeds VREF through 50 kOhm (the Thevenin source of a 100 kOhm divider) with 100 nF to VSS, and returns the output loads to an ideal VDD/2 of the system.

The buffer is a twelfth two-stage amplifier as a unity follower. Its tail, input pair and mirror are those of the op-amp, so its first-stage gm is the same. The second stage has four source units and a 48/4 um driver at the mirror's current density (20 uA), against ten units in the op-amp, because its load is only the capacitor returns. It draws 29.99 uA at typical (its own supply current, split out by hand in the supply bench's typical deck at commit 349d831), the whole of its 30 uA budget, and the macro 701.9 uA against the 710 uA of the plan. The Miller capacitor is 54 x 54 um (4.38 pF), and the nulling resistor is an rppd of 0.5 x 48 um (about 24 kOhm). An enable from PDB feeds the local bias gates from `vbp` through a switch and clamps them to VDD when disabled, and clamps the second-stage gate to VSS, so that in power-down the output floats with no current. A transmission gate (4/1 and 8/1 um) then ties VREFI to the pin, so that the hold switches keep every capacitor at the pin's voltage.

Near the crossover the buffer's load is not the pole resistors. Each section's op-amp input rides on VREFI through its capacitor and carries the far end of the next pole resistor with it, so VREFI looks like 3.7 to 4.6 pF from 1 to 4.5 MHz when active, and like 3 to 12 kOhm in parallel with 10 to 22 pF in settle mode. The loop bench opens the buffer's loop in both modes, with both chains on VREFI.

| Loop bench, phase margin | typical | slow_cold | fast_hot |
|---|---|---|---|
| reference buffer, active | 81.56 deg | 86.89 deg | 80.04 deg |
| reference buffer, settle mode | 83.10 deg | 86.70 deg | 78.87 deg |

These come from the loop bench of the clean-clone run at commit db1ef5a (section i1 extracted, the rest schematic). With the three-unit second stage of commit 6410e5c the buffer cost 0.31 dB of worst in-band suppression at typical (67.113 to 66.801 dB, sideband bench at the same commit). In runs by hand on the model bench's macro deck, an ideal follower in place of its amplifier read 67.113 dB on the real pin network, and the real buffer on an ideal pin read 66.801 dB, so the loss is the buffer's closed-loop output impedance and the pin network costs nothing.

The nulling resistor is large against the first stage: gm1 times (Rz - 1/gm2) is above one, so above the zero (about 1.5 MHz) the active loop gain stays on a plateau above 0 dB and crosses only where the output pole and the higher poles pull it down. At the crossing ss_hot_low (ss, wcs, 3.0 V, 85 C) the plateau is at +6 to +8 dB from 1.5 to 4 MHz and the crossover at 9.4 MHz, where the phase falls about 30 degrees an octave, so the 62.4 degrees there depend on the higher poles (crossings run at commit bc709b5). A smaller resistor removes the plateau but loses the settle-mode loop: over rppd lengths of 12 to 56 um with four source units, every length left one case under 60 degrees except 48 um (sweep of the buffer's two loop decks at the eight cases, run by hand). A tail of one unit with a 96/4 um driver, at 48 um, keeps the loop gain under +2 dB above the zero and gave at least 65.7 degrees over the eight cases in the loop bench, 25 uA, and the same suppression within 0.03 dB (runs by hand in a copy of commit bc709b5). Its tone run at typical stopped at the reconnect edge with a time step too small at VREF, and passed with gmin at 1e-12, trtol at 1 or 3, or without the pad capacitor that the fixture has since lost (see the wake run failures below). It was not rerun as a whole; the choice stays open for the drawn buffer, whose locked stability row it meets.

The planted fault `refbuf_enable_from_pd` takes the buffer's enable from PDI in place of PDB, so the buffer is off while active and VREFI floats. The sideband bench then reads 0.32 to 0.42 dB over the three corners (fault run of the clean-clone run at commit db1ef5a).

### Failures met

| Failure | Cause | Fix |
|---|---|---|
| With the op-amp's nulling resistor (rhigh 1 x 4 um) the buffer had 49.0 degrees at typical. | With 15 uA in the second stage, 1/gm2 is about 7.3 kOhm, larger than the resistor, so the zero lay in the right half-plane. | A larger nulling resistor. |
| No length of rhigh gave 60 degrees at every corner in both modes (12 um: 52.3 degrees in settle mode at fast_hot; 16 um and 20 um: 46.4 and 29.2 degrees active at slow_cold). | rhigh spreads 0.65 to 1.45 times over the corners, which moves the zero away from the output pole. An ideal 20 kOhm gave at least 69.9 degrees everywhere. | An rppd resistor, which spreads about 0.9 to 1.1 times (17.7, 19.4 and 21.2 kOhm at 0.5 x 38 um at fast_hot, typical and slow_cold). |
| The tone bench stopped at 211 us with a time step too small on the VREF pin. | At the Schmitt trigger's edge at the end of the settle window the step was cut and did not recover. | The fixture's 100 nF was given the series resistance of a real capacitor (0.1 Ohm) and the pin its pad capacitance (1 pF). This alone did not hold over other draws; see the gmin failure under the wake run below, where the pad was later removed again. |
| At the crossing ff_cold_high (ff, bcs, 3.6 V, -40 C) the settle-mode loop of the buffer had 56.5 degrees, against at least 60, with three source units (crossings run on the sources of eed5d17). | In settle mode the ten settle switches put about 3 kOhm on VREFI behind the pole capacitors. With 15 uA, gm2 times that load is near one, so the Miller pole splitting is weak, and the cold fast devices put the crossover highest. | Three attempts, each run on the buffer's two loops at the eight corners and crossings: the rppd nulling length from 36 to 84 um (best 61 degrees at the worst case, not held over the sweep's neighbours); the tie switch closed through settle (93 degrees, but the operating point of the macro then failed at VREF and was dropped); a weaker tie and a tail of one unit (about 60 degrees). A fourth source unit and a 48/4 um driver (20 uA) gave at least 62.4 degrees at every corner and crossing (loop bench at the three corners and crossings run of the loop bench, both at commit 349d831). It costs 5 uA, and the buffer draws its whole 30 uA budget. |
| At PD release VREFI jumps to about 2.58 V for about 0.3 us while the buffer starts (tone bench at typical, run by hand). | The tie switch opens before the buffer's second stage has current. | None needed: HOLD is released and the settle window starts at the same edge, so every capacitor is charged to its stage's level again before the input is reconnected (wake bench, 111.1 us at typical). |

## Wake run and the operating point

The wake row holds only if no output leaves its band after the run ends. The first build's run stopped 1.05 ms after release, while at slow_cold every output was still drifting (q1 at -2.2 mV and growing about 2.4 mV a millisecond), and on a 40 ms run q1 left its band 2.44 ms after release. The drift came from the simulator. In power-down the tail, mirror and first-stage nodes of every op-amp of the first build had no DC path but leakage, because the tail source, the input pair and the mirror are all off. At -40 C gmin stepping reaches a diagonal of 1e-12 S and then fails its last step, and ngspice's transient fallback leaves that conductance on every node for the whole run. On q1's 129 capacitor cells that is 1.45 pA each, about 190 pA into its 29 MOhm pole, and the fallback's power-down state was wrong as well (stage1 at 0.575 V and 19.9 uA out of VREF). The kit's PSP and rhigh models ignore gmin, so it acts only through the solver's diagonal.

Every composed deck now switches the fallback off, and a run whose operating point is not reached fails. A power-down bench (wake, tone, supply, trim, settle, startup) first tries the plain operating point, and when it fails the run is repeated with `.ic` cards that start every op-amp's tail, mirror and first-stage nodes at VSS. ngspice holds them only through the operating point and lets them go at time zero, so the circuit is unchanged. gmin is 1e-13 S in the sign-off options (see the failures below for why not lower). The wake run lasts 35 ms after release, 5.3 time constants of q1 at slow_cold (24.07 Hz, 6.61 ms), with breakpoints every 2 us through the first 1.1 ms and steps of up to 20 us after.

| Wake bench | settle_us | Operating point | Largest excursion after 1 ms |
|---|---|---|---|
| typical | 111.67 us | plain | 0.263 mV (i4) |
| slow_cold | 164.99 us | first stages at VSS | 0.107 mV (q1, q3) |
| fast_hot | 81.41 us | plain | 0.336 mV (i) |
| typical, 3 mismatch samples | 108.94 to 112.49 us | plain | 0.243 mV |

These come from `signoff sim signoff/phoq.toml wake` at commit fcacbb4, before the reference buffer, with section i1 extracted. At 35 ms every output is within 0.11 mV of its operating point. The tone bench at slow_cold read 70.48 dB from the fallback and 72.80 dB from the converged operating point.

Each op-amp now has a 1/1 um NMOS from its first-stage output to VSS, gated by HOLD (the reference buffer has its own on its disable line), so in power-down no output driver conducts and every section output rests at VREFI. Its tail and mirror nodes still float, and a part leaves power-down with them wherever leakage put them. The bias starts within 2.4 us at every corner and the settle window absorbs the rest.

The wake bench starts in power-down, so it cannot show what an active frame leaves behind. The frame bench (`benches/frame.sp`, row wake_after_frame) starts from the active operating point, runs a 1 ms frame with the input at mid-rail, holds PD for 2 ms and, in a second run, 10 ms, and then watches the release for 35 ms with the wake bench's bands and breakpoints. Each band is centred on the run's own active point at time zero.

| Frame bench | typical | slow_cold | fast_hot |
|---|---|---|---|
| Every output within 5 mV, from PD release, after 2 ms and after 10 ms of power-down | 111.69 us | 166.55 us | 80.86 us |
| Pin at release against its active level, 2 ms and 10 ms | -0.074 and -0.014 mV | -0.073 and -0.014 mV | -0.079 and -0.016 mV |

These come from the clean-clone CI run at commit 70b2410, with section i1 extracted. Both lengths give the wake bench's time at each corner.

### Failures met

| Failure | Cause | Fix |
|---|---|---|
| Wake and tone transients at slow_cold started from the transient fallback. | The floating op-amp first stages in power-down, and the fallback's gmin left on every node. | Fallback off, a failed plain operating point retried with the first stages at VSS, gmin 1e-15 S. |
| With gmin at 1e-15 S and the VREF pin on 50 kOhm and 100 nF, transients stopped with the time step too small at the settle timer's edge, the first node named being the pin: the tone bench at typical and wake samples at typical and fast_hot in the first whole sign-off run of the merged design. | The step collapses to 1e-17 s as the Schmitt trigger regenerates. It was not a fixed property of the pin network: 0.1, 10 Ohm and 1 nH of series impedance failed, 0.3 to 2 Ohm passed, and a halved maximum step or a larger trigger capacitor only moved the failures to other draws. Over ten fixed-seed mismatch draws each at typical and fast_hot (wake deck cut to 0.3 ms, run by hand), gmin of 1e-15 S failed 2 of 20, 1e-14 S 4 of 20, and 1e-13 S and 1e-12 S none. | gmin 1e-13 S. With the fallback refused no node keeps a diagonal gmin, and the wake run at slow_cold reads the same excursions after 1 ms at 1e-13 S as at 1e-15 S (0.107 mV at most, q1 and q3). |
| The first breakpoint train took 18,053 points in 1.1 ms and 155 s. | Breakpoints 1 ps apart cut the step to a tenth of that gap. | Triangle marks every 2 us. |
| Starting the first stages at VSS in every run raised the power-down current at fast_hot from 2.39 to 4.35 nA. | The tails charge from VSS through the 100 to 200 us of power-down before the supply bench reads it. | The plain operating point is tried first, and the nodes are started at VSS only when it fails. |
| A failing plain attempt ran the whole 35 ms transient before it was judged. | The fallback ran first. | The fallback is switched off in every composed deck, so the run stops at the operating point. |
| The clean-clone run at commit 1fc186a failed the planted fault timer_capacitor_ten_times: its wake run at typical stopped at 1.18 ms, at the end of the long settle window, with a time step too small at VREF. The crossings' wake run at loads_to_vss_typical stopped the same way at 161 us. | The fixture's 1 pF pad sat behind the decoupling capacitor's 0.1 Ohm, a pole near 1.6 THz, and at the reconnect edge the step control tried to resolve it. Without the pad both runs passed the edge, as they did with trtol at 1 or 3 (runs by hand on the two failing decks, to 1.5 and 0.6 ms). | The pad is left out of the fixture and of the loop fixture; the 100 nF holds the pin at every frequency of interest. |
| The startup bench failed at slow_cold once the fallback was refused. | Its PD release case started from the fallback. | The same retry path as the other power-down benches. |
| After a 1 ms frame and 2 ms of power-down the outputs at typical were within 5 mV only 3894 us after release, and after 10 ms 15185 us (`signoff sim signoff/phoq.toml frame --corner typical` at commit 3af07b2, section i1 extracted). The pin was 9.4 and 22.5 mV low at release. | Nothing held an op-amp's first-stage output in power-down, so each output driver kept its gate charge from the frame and sank current from the VREF pin through the tie and hold switches and the section resistors. The wake, tone and settle benches start in power-down, so no frame came before their power-down. | A 1/1 um clamp from the first stage to VSS on HOLD in every section and input-buffer op-amp. The same bench at commit 70b2410 read 111.7 us after either length. |

## Output drive and settle

### Output drive

Each op-amp output drives its own R2 and the next section's R1, and must source and sink 30 uA at the signal peaks. `benches/drive.sp` runs two op-amps as followers at VREF plus and minus 200 mV on the real bias, sweeps a load current out of one output and into the other, and reports the current at which the follower's incremental output resistance first passes 1 kOhm. The class-A output sources at most its source current, and sinks far more. The figures below are from the drive bench on the schematic netlists, run by `signoff sim` at slow_cold and typical before and after the change, and from `make opamp` for the phase margin.

| Failure | Cause | Fix |
|---|---|---|
| The output sourced only 26.5 uA at slow_cold (40.0 uA at typical). | The source was eight bias units, and at -40 C the trimmed unit current falls to 3.37 uA. | Ten source units and ten driver fingers (33.5 uA at slow_cold). Each op-amp now draws 60 uA at typical, over its 55 uA budget, and the macro 673.2 uA against the 760 uA limit. Phase margin rose from 72.4 to 76.3 degrees on the op-amp bench. |

### Settle window

`benches/settle.sp` drives section q1, the slowest, from a follower 20 mV above VREF, with PD, HOLD and SETTLE as the wake control gives them and a settle window of 60 us, the shortest in the plan. The capacitor node is read 2 us after SETTLE has fallen, so the charge that the switch injects as it opens is counted, and compared with its active operating point. The settle bench gave 0.09 mV at typical on the schematic netlists, with the settle switch working. With its gates tied off (the settle_switch_tied_off patch, applied to a copy and run at typical) the node stays near VREF, and the error reads 18.4 mV.

## Drawn section

Section i1 is drawn from the kit's own PCells. `layout/devices.py` runs the PCells under `$PYTHON_EXE` and writes each device to `build/layout/devices.gds`. Both scripts take their sizes from the netlists through `layout/netlist.py`: the op-amp devices and the Miller capacitor (the `xmiller` line) from `spice/opamp.spice`, the gain units from `section_gain` in `spice/section.spice`, and from `spice/sections.spice` the pole units of `pole_i1` with their width, lengths and bodies, and the cell count of `capacitor_i1`. When the netlists change, you only need to run the scripts again. `layout/section.py` (gdstk) places the devices, draws the wiring and writes `build/gds/section_i1.gds`. `layout/picture.py` draws `doc/section_layout.png`. Run `make layout` for all three.

![Section i1](section_layout.png)

The gain pair runs along the bottom as twelve horizontal units of 4.4 x 500 um at a pitch of their width plus 1.2 um, with a dummy at each end shorted to the substrate rail beside it. The inverting input joins the left ends, and R1 and R2 end at the input and output bars on the right. Five units a side cannot share one centroid in ten slots, so the order R1 R2 R2 R1 R2 R1 R2 R1 R1 R2 is used. It leaves the centroids 0.2 pitch apart with equal second moments. The pole resistor lies above the pair as a serpentine of 0.51 um units, from the input bar at the right to the capacitor array above it. Any count of equal units can be drawn. After an odd count the last unit starts at the left end of its row, and after an even count it is drawn against the right end, so its free end always faces the middle. The 23 cells of the array are joined by Metal5 bridges (VREF) and TopMetal1 bridges (capacitor node), each in a tree. The op-amp, its Miller capacitor and the switches sit at the left. The op-amp's power-down clamp sits left of the hold switch, with its gate on the HOLD line and its drain on the first-stage bus, which runs under the Miller capacitor. The op-amp is drawn by the function `opamp()` in `layout/section.py`, which returns where its ports land, so that another op-amp can replace it. The bounding box is 518.2 x 264.6 um (0.137 mm2). The first build's cell, with 72 cells and 4 x 550 um gain units, was 568.2 x 297.8 um.

### Split well and capacitor array

The units of `pole_i1` whose body is the port `a` are drawn over an n-well, and those whose body is `bn` are drawn over the substrate. Magic extracts each unit with the region under it as its body terminal. The well units must be the first ones in series order, and the last unit must lie over the substrate, or `layout/netlist.py` stops. The well is one rectangle under the first rows, with its upper edge midway between the last well row and the first substrate row. It is tied to the input by an ntap along its right end, whose Metal1 meets the strap from the first unit to the input bar. The tie is required because a terminal reached only through a well reads as open in LVS. Note that Magic does not extract the junction capacitance of the well to the substrate, so a bench that needs it must add it from the well's area and perimeter.

The capacitor array sits above the serpentine, 8 um over its last row. It is given as many 32 um columns as fit between the switches and the right end of the gain pair (8 today), and then the fewest rows. The columns are then evened out, and a short row goes on top, aligned to the left. The TopMetal1 tree runs along every row and up column 0, where the switches and the op-amp's input join it. The Metal5 tree runs along every row and up the last column that every row reaches. The pole end rises on TopMetal1 into the nearest column outside the last unit.

The script was checked on a provisional netlist that is not committed: 34 units of 0.5 x 300 um, of which the first 20 lie over the well, a last unit of 150 um, 28 cells and a Miller capacitor of 54 x 54 um.

| Result | First build | Provisional split |
|---|---|---|
| Array | 6 rows of 12 cells | 3 rows of 10, 8 in the top row |
| Bounding box | 568.2 x 297.8 um | 568.2 x 243.8 um |
| DRC, LVS, gain_match (worst of 30 samples) | pass, 0.115% | pass, 0.107% |
| Capacitor node to VREF and to VSS | 181.1 fF and 105.8 fF | 71.0 fF and 70.7 fF |
| Input net | 28.8 fF to VSS | 33.2 fF to VSS, and 684 fF to the well units' nodes |
| Well on the input net | none | 303.2 x 40.3 um, 12,205 um2, 687 um perimeter |

| Port | Layer of its label | Place |
|---|---|---|
| in, out | Metal2 | bars at the right end of the gain pair |
| inn | Metal1 | bar at the left end of the gain pair |
| vref | Metal5 | tab under the capacitor array |
| hold, holdb, settle, settleb | Metal2 | gate lines of the switches |
| vbp, vdd | Metal2 | left edge of the op-amp |
| vss | Metal1 | lower substrate rail |

### Sign-off

`signoff/section.toml` checks the cell against `section_i1` of `spice/sections.spice` with the subcircuits under it. Its one row, gain_match, comes from `benches/match.sp`. The bench holds the capacitor node at VREF through the hold switch, drives IN 100 mV below VREF, loads the output with 38 kOhm to VREF and 1 pF, and biases the op-amp from one diode-connected unit and 5 uA. It reads R2/R1 as (V(out) - V(inn))/(V(inn) - V(in)) from one operating point, with `inn` probed by its label. The options `reltol=1e-6 vntol=1e-10` keep the solver error far below the 0.01% that the row resolves.

While you draw, `signoff extract signoff/section.toml section_i1` matches and extracts the cell in a few seconds. `signoff run signoff/section.toml -j 2` takes under a minute.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | match |
| gain_match, 30 samples at typical | worst 0.211% (sample 10), every sample under 0.3% |

These come from the clean-clone CI run at commit 70b2410. Before the op-amp's power-down clamp the same row read 0.126% worst (sample 8) and 0.056% rms. The gain pair did not change: with the clamp's one line deleted from the new extraction, the 30 samples give the old figures again to five digits (run by hand on the CI run's match decks). The clamp's own mismatch draw shifts the sequence that the gain pair's units take, so the 30 samples are a new draw of the same pair. They read 0.073% rms, which is the ratio sigma of about 0.07% that the gain pair was sized for, and the worst of 30 then lies near 3 sigma. The mismatch samples of the macro benches drew anew for the same reason.

### Pole of the drawn section

The pole is measured as in `phoq/poles.py`, as the frequency where the capacitor node lags the input by 45 degrees, with section i2 as the load. The extraction carries the wiring of the capacitor node, which the schematic only estimates, and Magic also extracts the overlap capacitance of the units over the well to the well, which the kit's rhigh model already holds. The extracted pole therefore reads low, and the last unit of `pole_i1` is tuned on the extraction. `make poles` ends with `python3 -m phoq.poles --drawn`, which draws the section, extracts it with `signoff extract`, measures its pole and shortens or lengthens the last unit until it lands within 0.005%. The double count of the well overlap is then tuned in as well, so the drawn i1's figures on its extraction are slightly pessimistic.

| Round (`make poles` on the sources of commit 70b2410) | Last unit | Extracted pole | Error |
|---|---|---|---|
| 1 | 213.615 um, tuned on the schematic | 125.0803 Hz | -0.393% |
| 2 | 163.735 um | 125.5863 Hz | +0.010% |
| 3 | 164.97 um | 125.5740 Hz | 0.000% |

`section_i1` carries no estimated wire loads. `python3 -m phoq.poles --rewrite` writes `spice/sections.spice` again from the sizes it holds, without placing or tuning.

### Failures met

| Failure | Cause | Fix |
|---|---|---|
| LVS found a driver of 96 um and 80 um of source units in the layout, and 120 um and 100 um in the schematic. | The op-amp's output stage grew to ten units while the section was drawn. | The device cells take their sizes from `spice/opamp.spice`, and the placement follows the device widths. |
| DRC V1.a at the tail bus. | The tail drain and a pair source landed 0.18 um apart, and their vias merged. | The bias row moved 1 um to the right. |
| LVS: a device reached the rest of its net only through the substrate. | The two guard rails of the gain pair met only through the substrate, and the vss label was on the lower one. | Metal2 straps join the rails at both ends. |
| The extracted pole was 0.33% low. | The capacitor node carried about 330 fF of plate fringe and wiring against the 37.7 fF estimate. | The plate bridges were cut to one tree (40 fF less), and the last pole unit was shortened by 10.01 um. |
| The section script stopped on an even count of equal units. | The last unit could only start at the left end of its row. | After an even count the last unit is drawn against the right end and its free end faces the middle. |
| The array came out as 7 rows of 11 on the netlists of the branch. | The column fit was measured to the end of the gain units, not to the outer rail strap. | The fit runs to the strap, which gives the 12 columns of the earlier cell. |
| The VDD bus had a gap over the Miller capacitor once the op-amp moved into its own function. | The op-amp drew its bus to the Miller capacitor's left edge, and the section continued it from the right edge. | The op-amp draws the bus to its right edge. A comparison of every layer against the earlier GDS then showed no difference. |

## Model

Each section of the Verilog-A model (`model/section.va`) is the circuit's own equation set: the pole resistor as a ladder of twelve segments with its body capacitance, the pole capacitor, the gain pair R2 = gain R1, and an op-amp of one pole at GBW / A0 whose output drives the next stage. The buffer (`model/follower.va`) is the same op-amp as a follower. The model bench (`python3 -m phoq.model`) reads A0 and GBW from the open-loop AC of one op-amp loaded by two gain pairs, then fits the pole and gain of every section to its own AC on transistors. Each section is swept alone from an ideal source, one at a time, and loaded by a transistor copy of its next stage (or by the output load), so the op-amp's output resistance and the load are already inside the fitted pole and gain, and the model's output is ideal.

The op-amp alone follows one pole closely. At fast_hot its 1/A has a real part within 0.06% of 1/A0 up to 2.2 kHz and an imaginary part within 0.001% of f/GBW above 15 Hz (model bench, `signoff sim signoff/phoq.toml model --corner fast_hot`).

### Pole resistor ladder

In the first build the model left out the body capacitance of the pole resistors, 0.4% of each capacitor, and read 0.9 to 1.5 dB from the transistors. On the reduced network the body is 4.0% of C, and at 3 kHz q1's body line is beyond its own corner, so a fitted pole and gain could not take its shape: the model read 3.30 dB below the transistors at typical and 5.59 dB at slow_cold, against at most 2 dB. Each model section's pole resistor is now a ladder of twelve segments, of which the first seven (the well share) return their body to the section input and the other five to ground, with each segment's body lumped half at each end as the kit's rhigh model lumps it per unit. The body of each part is not fitted: `phoq/model.py` sums it from the units of `pole_NAME` in `spice/sections.spice`, and scales the pole capacitance by the corner's MIM factor, because the rhigh body does not move with the capacitor corner. The fitted form uses the same ladder by nodal analysis, so the fit and the Verilog-A agree (a deck of one model section matched the numpy ladder within 1.3e-13). Pole and gain are still the only fitted parameters.

| Corner (code) | Transistors | Model | Difference | Fit rms, best to worst section |
|---|---|---|---|---|
| typical (7) | 70.123 dB | 71.501 dB | 1.378 dB | 1.07e-4 to 2.34e-4 |
| slow_cold (13) | 71.422 dB | 72.737 dB | 1.315 dB | 0.91e-4 to 1.68e-4 |
| fast_hot (1) | 67.323 dB | 67.561 dB | 0.238 dB | 1.76e-4 to 3.47e-4 |

These come from `signoff sim signoff/phoq.toml model` at each corner at commit 347383f, with section i1 extracted. Twenty-four or 48 segments moved the suppression by under 0.03 dB. The residual left is a magnitude shape common to every section, which points at the op-amp's measured DC gain: the model bench reads it into a 31.5 kOhm load grounded at AC, which in a section carries almost no signal current. With three times the measured gain, the model would read 70.16 dB at typical and 71.78 dB at slow_cold (offline, on the same fits). This was not changed. In the high sections, whose poles lie far above the band, the band fixes only the product of pole time constant and 1 + gain, so the fitted gain of i5 reads 1.02 at typical and 1.12 at fast_hot while its in-band response still fits.

With one of the 11 unit capacitors of section q4 left out, the model reads 26.579 dB and the transistors 26.585 dB at typical, so the model follows a real fault of the circuit.

### Reference buffer in the model

The reference buffer cost the transistors 0.31 dB at typical and about 0.35 dB at slow_cold, while the model still returned its capacitors to an ideal VREF, so the agreement at slow_cold fell from 1.50 to 1.86 dB. The model bench now drives an AC current into VREFI of the buffer as built, with its wire, and fits its closed-loop output impedance over the band. The impedance is flat at 17 to 18 Ohm up to a few hundred hertz and inductive above, with its imaginary part proportional to frequency within 0.1% up to about 20 kHz, so a resistance in series with an inductance fits it within 5e-4 over 300 Hz to 3 kHz. `model/reference.va` puts that impedance between the pin and VREFI, and the sections' capacitors return to VREFI in `model/cascade.spice`.

| Corner (code) | Transistors | Model, ideal VREF | Model with the buffer | Agreement, before and after |
|---|---|---|---|---|
| typical (7) | 66.798 dB | 68.356 dB | 67.995 dB | 1.558 to 1.197 dB |
| slow_cold (13) | 65.195 dB | 67.057 dB | 66.673 dB | 1.862 to 1.478 dB |
| fast_hot (1) | 70.844 dB | 69.913 dB | 70.080 dB | 0.931 to 0.764 dB |

These come from `signoff sim signoff/phoq.toml model` at each corner (commit 1bf78b5, section i1 extracted), and the model without the buffer from the same run folders with the impedance set to zero by hand.

### Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first 300 Hz tone of the long runs failed with time points that were not rising. | ngspice cut its step below the printed resolution of the time column, so two rows read the same time. | The spectrum and the tone DFT drop exactly repeated time points, and still fail on a time that goes back. |
| Once the capacitors returned to VREFI, the section and buffer modules would have passed their output currents through the reference terminal, and through the 50 kOhm of the pin. | Each module drove its output against its reference terminal. | Every output is driven against ground, with its value still taken relative to the reference. |
| The model's tone transient stopped at about 10 ns with a time step too small at VREFI. | Each op-amp's internal node hung its branch on its reference, now VREFI behind an inductance. | That branch goes to ground. The AC figures are unchanged, and a 1.1 s tone at typical reads 69.616 dB from its spectrum and from AC alike. |

## Trim range

In the first build fast_hot chose code 0, the lowest code, at 4.900 uA (2.0% under the target), and a part whose bias ran faster than that corner had no lower code. With the target at code 7, fast_hot chooses code 1 and slow_cold code 13, and the trim row holds at 0.56 to 0.71% and 0.07 to 0.22% (clean-clone run at commit db1ef5a). The 30 mismatch samples at typical chose codes 6 to 9.

The first build put the target at code 6 with a core resistor of 175 um. The trim then covered untrimmed currents of 0.674 to 1.444 times the target, and fast_hot sat at 1.346, so the fast side had only 7.2% of room against 17.7% on the slow side. The core resistor is now 183 um, which lowers the untrimmed current by about 4.4% and moves the target to code 7 (23 units). The trim covers 0.705 to 1.509 times, and both sides have 12.4% of room. The untrimmed table of `benches/bias.sp` at 27 C, on the bias schematic:

| Process | 175 um, code 6 | 183 um, code 7 |
|---|---|---|
| tt, typical resistors and capacitors | 4.9945 uA (0.999) | 4.9848 uA (0.997) |
| ss, wcs | 3.9688 uA (0.794) | 3.9622 uA (0.792) |
| ff, bcs | 6.7317 uA (1.346) | 6.7157 uA (1.343) |

`make trim-spread` runs the trim routine on the bias block alone on 500 fixed-seed mismatch samples at ff with bcs and at ss with wcs, both at 27 C, and reads the trimmed current at 3.0, 3.3 and 3.6 V. `doc/trim_spread.md` holds its record (commit a239b5d): the worst error is 3.05% at ff and 1.87% at ss, and no sample misses 5%. The highest fast sample still has 5.6% of room to the top of the range.

### Failures met

| Failure | Cause | Fix |
|---|---|---|
| With the bias's own mismatch (2.3% sigma at ff, bcs, 27 C), 2 of 500 fast samples were reported 6.0 to 6.8% over target at code 0 in the review of the first build. | The target at code 6 left the fast side 7.2% of room, about three sigma of the bias mismatch. | Core resistor of 183 um and the target at code 7. The spread run of the old design (175 um, code 6, seeds 1 to 500 at ff, bcs, run by hand on the spread bench) did not reproduce the misses: its worst sample read 4.56% with the highest untrimmed current at 1.434. The same seeds read 3.05% worst on the new design. |
| `benches/bias.sp` read its untrimmed, supply and active figures from fixed table positions of code 6. | The positions were written for the first target. | The deck reads them at `target`, set to 7. |
| The comment of the core resistor gave 120 kOhm. | It was worked from UT ln 8 over 0.45 uA, not from the kit model. | The comment gives the value that the model reads (about 130 kOhm at 183 um with 56 mV across it). |

## Distortion

`make distortion` runs the whole macro from its active operating point with the tone on from time zero, and takes single-bin DFTs of I and Q over ten whole periods (`doc/distortion.md`).

### Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first run (commit bc709b5, window from 15 ms) read a THD of Q of -72.8 dB at 300 Hz and -83.4 dB at 1 kHz at typical, and -65.2 and -78.4 dB at slow_cold, nearly the same from 50 to 500 mV. THD of I was -101.8 dB at 1 kHz. | A figure that does not move with level is not distortion. The tone's start leaves a decaying offset on Q with the time constant of section q1 (38.5 Hz, 4.1 ms at typical; 24 Hz, 6.6 ms at slow_cold), and over a rectangular window its leakage falls into every harmonic bin. A least-squares fit of the harmonics plus an offset decaying with a free time constant, run by hand on the same waveforms, found 4.10 and 6.67 ms and left Q at -101.1 and -104.0 dB at 1 kHz and 200 mV. | The window starts at 75 ms, 11 time constants of q1 at slow_cold. The run at commit 8f2d723 then read Q at -101.2 dB (typical) and -103.9 dB (slow_cold) at 1 kHz and 200 mV, within 0.1 dB of the fit, and Q's THD grows with level like I's. |

## Reduced pole network

The macro now holds 174,452 um2 of MIM against the 174,800 um2 of the kit's rule MIM.gR (see "Pole networks"). The network landed on the class A op-amp, with three changes to it and the sections.

| Part | Change |
|---|---|
| Pole network | 150 cells of 30 x 30 um in place of 519, each pole resistor with its body at 4.0% of C and its first 58.5 to 59.0% over an input-tied n-well |
| Miller capacitor | 54 x 54 um (4.38 pF) in all twelve op-amps, in place of 58 x 58 um |
| Gain pair | units of 4.4 x 500 um in place of 4 x 550 um, the same W L |
| Mirror load | unchanged, 1:1 |
| Fixture | the 100 nF joins the VREF pin directly, and the PD pin carries 50 fF of estimated wiring |

The smaller Miller capacitor raises the crossover about 15%, which took the feedback_pole row at slow_cold from 5.06 to 4.43 with the old gain units. A 3:4 mirror would hold the crossover, but it balances only at a 4:3 pair current and leaves about 20 mV of systematic offset, which ten sections with a noise gain of 2 turn into 0.2 V at I and Q. The gain pair's own pole is raised instead. Its body capacitance is set by W L, which matching fixes, so shorter and wider units at the same W L lower R and raise the pole. With the 4.4 x 500 um units the row reads 5.51 to 5.57 on the schematic sections and 5.507 on the drawn i1 at slow_cold, 10% over the limit, and 6.57 and 8.32 at typical and fast_hot (loop bench, commit df0bacf). What sets it is the pair's distributed body capacitance (about 1.0 pF a side at 31.4 kOhm) with the op-amp's input capacitance, against a crossover set by the first-stage gm over the Miller capacitor. The op-amp bench reads 0.004 mV of systematic offset against its 0.5 mV budget, 84.9 dB of DC gain and 2.49 MHz of GBW at typical (`make opamp`, checked by tests/test_opamp.py).

| Figure | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| Suppression after trim | 70.12 dB | 71.42 dB | 67.32 dB | sideband, commit 6968b5e |
| Suppression, 30 mismatch samples | 50.36 dB worst (sample 21) | | | sideband, commit 3a01f3d |
| Wake-up, nominal and 3 mismatch samples | 111.08 us, 110.11 us worst | | | wake, commit 3a01f3d |
| Least phase margin | 72.71 deg | 73.16 deg | 72.10 deg | loop, commit df0bacf |
| Dynamic range | 69.05 dB | 70.27 dB | 68.29 dB | noise, commit 6968b5e |
| Active current | 701.9 uA | | | supply, commit 6968b5e |

These runs are `signoff sim` or `signoff run` of signoff/phoq.toml before the network landed, with section i1 extracted, and the clean-clone CI run at commit a862a9b read the same figures. The network was first built on a branch that was lost with its machine. It was rebuilt here from its design table, and each of its figures on the class A op-amp was run again; its ladder analysis (`phoq/ladder.py`) was not rebuilt, and its class AB figures (below) were not run again. The mismatch runs of the sideband and wake benches (30 and 3 samples) took 8.0 minutes on 5 cores.

### Operating point

With pole resistors of up to 79 units the whole macro's operating point became hard to reach. In the first whole run of the reduced network, the active point of one mismatch sample failed with every aid, and the others needed the ramp nodeset, the plain point or KLU after a failed first try. The active point of each section equals its settle-mode one within 0.1 mV, because the settle switch lies across a pole resistor that carries no DC current. The first aid of every active run of the macro is now its settle-mode point, reached by a transient of 100 us from power-down with SETTLE forced high and written out with `wrnodev`. It is read back as nodesets, under `optran 1 1 1 0 10u 0`, because the sign-off options hold noopiter and ngspice then drops every nodeset (a cross-coupled latch deck in tests/test_ngspice.py follows its nodeset both ways under that line and not under noopiter). Every run prints the aid that reached its point. In the 30 sideband samples and 3 wake samples of commit 3a01f3d, every active point was reached by this first aid.

### Failures met

| Failure | Cause | Fix |
|---|---|---|
| The settle-mode point, solved by Newton as an operating point, failed in 16 of 42 sideband sample decks at typical, and at slow_cold (sample decks of the first whole run, each run again by hand). 10 TOhm or 1 TOhm shunts, KLU, and 100 gmin and source steps each saved some decks and lost others. | Newton's first steps put volts across single rhigh units of the long pole resistors, where the kit's model warns of V over vmax and the matrix goes singular at a unit's inner node. | The settle-mode point is reached by a short transient from power-down, whose own operating point is the easy one. Sample 15, which failed every Newton variant, then converged in 4 s from its nodesets. |
| The wake run at typical stopped at 161 us with a time step too small at node pd, once the fixture's 0.1 Ohm was gone. | The PD pin had no wiring load, so its 1 kOhm source and a few fF of gate made a pole of a few picoseconds, which the step control tried to resolve at the Schmitt trigger's edge. | The PD pin gets 50 fF of estimated wiring, like the other pins. The same deck then passed in 43 s. |
| The tone run at typical stopped at 211 us, at the end of the settle window, with a time step too small at the well junction of section i4, and the supply run at fast_hot at 281 us (whole run at commit 7b644d0). | The wells were the kit's n-well diode (ddnwpsub), whose outer junction carries a series resistance with no capacitance at its inner node, a node the step control could not settle at the edge. | Each well is its zero-bias junction capacitance alone. |
| The tone run at slow_cold then stopped at 266 us with a time step too small at VREF. | The step collapse at the Schmitt trigger's edge met before (see "Wake run and the operating point"), now with the 100 nF joined to the pin directly. | trtol of 1 in place of ngspice's 7 in the sign-off options. The same deck also passed with gmin at 1e-12 S, and failed with trtol at 3. |
| With trtol at 1, the planted timer fault's wake run at slow_cold stopped at 1.75 ms, at the end of its long window, with a time step too small at VREF (whole run at commit efea5d0). The fault then counted as not caught, because that corner gave no figure. | The same edge. | gmin of 1e-12 S in place of 1e-13 S, with trtol at 1. The deck passed with that, and with trtol at 0.5, and not with chgtol at 1e-12. gmin acts only while an operating point is stepped, because no run may start from the fallback. |
| The extracted pole of i1 was 0.39% low. | The extraction's wiring on the capacitor node, and the overlap capacitance of the well units to their well, which Magic adds to the kit model's own. | The last unit is tuned on the extraction by `make poles` (see "Pole of the drawn section"). |
| The model read 3.30 dB below the transistors at typical and 5.59 dB at slow_cold (model bench, commit 6968b5e). | The fitted section, a pole and a gain, cannot take the shape of a body capacitance of 4% of C spread along the pole resistor: at 3 kHz q1's body line is beyond its own corner, and its fit left 4.3e-4 rms. | See "Model". |

## Class AB op-amp

An output stage that sources and sinks 30 uA on less quiescent current would bring the macro from about 700 uA toward the 500 uA goal. The candidate is `spice/opamp_classab.spice` (subcircuit `opamp_classab`), which the macro does not use yet. It keeps the class A op-amp's tail, input pair and 1:1 mirror, with a mirror load of 12/8 um for flicker noise. A floating NMOS and PMOS pair between the two output gates, biased from two replica stacks at 1.1 uA, sets a quiescent current of about 17 uA in an output pair of fourteen fingers a side. The feed of the PMOS output gate crosses the floating pair into the mirror's output side, so an identical feed on the diode side keeps the mirror balanced at zero offset. Nine 1/1 um clamps on new pd and pdb ports hold the first stage and both output gates off in power-down. In the macro the sections take pd and pdb from their HOLD and HOLDB lines, and the input buffer from PD. `make opamp-classab` runs its open-loop bench.

| Op-amp bench at typical | Class A | Class AB candidate |
|---|---|---|
| Supply current | 60.2 uA | 34.3 uA |
| DC gain | 84.9 dB | 88.8 dB |
| GBW | 2.49 MHz | 2.70 MHz |
| Phase margin | 73.4 deg | 72.8 deg |
| Systematic offset | 0.004 mV | -0.148 mV (budget 0.5 mV) |

### Attempts

| Attempt | Figures | Why it did not land |
|---|---|---|
| 1. A 3:4 mirror and a class AB output of about 12 uA, built with the reduced network before it landed, on a branch since lost (figures from that branch, section i1 extracted) | 388.7 uA at typical, suppression 66.84 and 65.27 dB at typical and fast_hot, least phase margin 71.44 deg, feedback pole 5.108 at slow_cold | The active point was not reached in 8 of the first 16 typical mismatch samples, nor at slow_cold. The 3:4 mirror also leaves about 20 mV of systematic offset. |
| 2. The candidate above with a 1:1 mirror and a balance feed, drawn in section i1 and retuned on its extraction, on the network before the model ladder and the sign-off gmin of 1e-12 S (whole `signoff run` on a branch at commit 6b67929, which main does not hold) | every row met but model_agreement (6.999 dB at slow_cold), including all 30 mismatch samples; the planted timer and mute faults stopped on a time step too small at slow_cold | The model and step fixes of the class A macro were not yet in it. |
| 3. Attempt 2 merged with those fixes (whole `signoff run` on a branch at commit 50b4044, which main does not hold, section i1 extracted) | 418.2 uA at typical and 581.7 uA at fast_hot; suppression at least 68.21 dB, 51.23 dB worst of 30 samples; wake 167.76 us worst; model within 1.01 dB; drive 80 uA or more; dynamic range 68.61 dB at fast_hot; section DRC, LVS and gain_match (0.157%) passed | The loop bench at slow_cold stopped: the operating point of its buffer loop in settle mode (`loop_buffer_settle`) was not reached with any aid. That deck holds no macro, so it has no settle-mode aid, and under the gmin of 1e-13 S of attempt 2 it converged. |

On its branch the candidate also needed three changes outside the op-amp: the match bench forces the capacitor node through a `cap` label, because HOLD now powers the op-amp down; the loop bench opens the drawn section's loop at the gain pair when i1 is its schematic; and time marks of 2 us through the settle edge in the tone bench and through 2.2 ms in the wake bench, which carried the two faults of attempt 2 past their step collapse under gmin 1e-13 S. It drew 11.87 nA in power-down at fast_hot (2.48 nA with class A), read 0.3 dB more dynamic range, and 4 to 6 dB less supply rejection with VREF steady.

The class A stage therefore stays in the macro. What is left is the loop deck's operating point at slow_cold under the present options (or those time marks in place of the gmin change), then the whole sign-off again with the candidate drawn in section i1.

Moving one of the six well units of section i4 onto the substrate, a slip a designer could make, took the suppression at typical from 66.8 to 56.98 dB on that branch. It does not pass the 45 dB row, so it is not planted. The extraction's LVS does not compare resistor bodies, so it would not see it either.
