# PHOQ datasheet

PHOQ is an audio 90-degree phase shifter (Hilbert transformer) for the baseband of a duty-cycled phasing receiver on IHP SG13G2. It splits one audio input into I and Q outputs, with I leading Q by 90 degrees from 300 Hz to 3 kHz. After a four-bit trim of its bias current at 27 C, its amplitude and phase imbalance leave at least 45 dB of opposite-sideband suppression at every corner. Between frames you power it down, and every output is back within 5 mV of its settled value 500 us after you release PD.

A unity-gain buffer drives two chains of five first-order RC op-amp all-pass sections, and a reference buffer copies the VREF pin onto VREFI, the return of every pole capacitor, so that you can feed VREF from a high-impedance divider. Every block runs on the thick-oxide sg13_hv devices from one 3.0 to 3.6 V supply.

```
             +--------------+   +----+   +----+       +----+
 IN ---------| inbuf        |-+-| I1 |---| I2 |- ... -| I5 |---- I
 VREF --+----| mute, buffer | | +----+   +----+       +----+
        |    +--------------+ | +----+   +----+       +----+
        |                     +-| Q1 |---| Q2 |- ... -| Q5 |---- Q
        |    +--------------+   +----+   +----+       +----+
        +----| refbuf       |---- VREFI: every pole capacitor and hold switch
             +--------------+
 PD -------- wake: PD buffers, HOLD, SETTLE, MUTE, settle timer
 TRIM[3:0] - bias: rhigh beta multiplier, trim, gate line ------- ISENSE
```

Each section is an op-amp with an equal gain pair (R1 = R2, 31 kOhm at typical), a pole resistor of long rhigh units whose first 58% lies over an n-well tied to the section input, and a pole capacitor of identical cap_cmim cells. The macro holds 174,452 um2 of MIM in all (150 pole cells of 30 x 30 um, twelve 54 x 54 um Miller capacitors, the settle timer and the small capacitors of the bias and wake blocks), under the 174,800 um2 that the kit recommends for a whole chip (rule MIM.gR), as counted from the netlists by `make poles`. The ten poles are placed for a band four times wider than the one used (150 Hz to 6 kHz), so the common shift of every RC over process and temperature only slides the band. The bias is a weak-inversion beta multiplier on rhigh, so the op-amp bandwidth follows the poles over temperature, and the trim removes its process spread.

The design poles below are those that `phoq/poles.py` placed and wrote into `spice/sections.spice`, each tuned on its own section at typical (on the extraction for i1).

| Section | i1 | i2 | i3 | i4 | i5 | q1 | q2 | q3 | q4 | q5 |
|---|---|---|---|---|---|---|---|---|---|---|
| Design pole (Hz) | 125.57 | 431.00 | 1230.89 | 3661.75 | 23389.49 | 38.48 | 245.78 | 731.18 | 2088.15 | 7167.09 |
| Capacitor cells | 23 | 13 | 12 | 10 | 4 | 41 | 17 | 12 | 11 | 7 |

## Pins

| Pin | Type | Direction | Range | Function |
|---|---|---|---|---|
| VDD | supply | input | 3.0 to 3.6 V | supply |
| VSS | supply | input | 0 V | ground and substrate |
| VREF | analog | input | VDD/2, from up to 50 kOhm with 100 nF to VSS | reference, into the reference buffer, its tie switch and the mute switch only |
| IN | analog | input | VREF plus and minus 200 mV, from a 10 kOhm source | audio input |
| I | analog | output | VREF plus and minus 200 mV, into 5 pF to VSS and 100 kOhm to the system's VDD/2 | in-phase output, leads Q by 90 degrees |
| Q | analog | output | as I | quadrature output |
| PD | digital | input | 0 V or VDD | power-down, active high |
| TRIM[3:0] | digital | input | 0 V or VDD, static | bias trim code |
| ISENSE | analog | output | hold at 1.0 V | copy of the trimmed bias current, 5.0 uA at target |

## Operating conditions

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| Supply VDD | 3.0 V | 3.3 V | 3.6 V |
| Temperature | -40 C | 27 C | 85 C |
| VREF | | VDD/2 | |
| VREF source resistance, with 100 nF from the pin to VSS | | 50 kOhm (a 100 kOhm divider) | 50 kOhm |
| Input amplitude | | | 200 mV peak |
| Input source resistance | | 10 kOhm | |
| Output load, each of I and Q | | 5 pF to VSS and 100 kOhm to the system's VDD/2 | |

The pin carries no DC current while the macro is active. Every pole capacitor returns to VREFI, so the capacitors' signal current, which would need a stiff reference (a pin fed through 1 kOhm left 40 dB), never reaches the pin. Every figure of this datasheet was taken with the pin fed through 50 kOhm (the Thevenin source of a 100 kOhm divider from VDD) with 100 nF to VSS. A pin ripple passes to I and Q as an input would, so filter VREF as well as a quiet supply needs (see supply rejection below).

Return the output loads to the system's VDD/2, not to VSS. With 100 kOhm loads on VSS each output draws its load current in power-down from the VREF pin, through the tie and hold switches and the section resistors (the held nodes fall to about 0.8 V at fast_hot), and after release the pin recovers with its 5 ms time constant: the wake then took 27.4 to 35 ms and a 1 kHz tone through the release read 43.1 dB (crossings run at commit bc709b5 on the first build's pole network, `doc/crossings.md`). Couple such a load through a capacitor; a stiffer VREF feed would shorten the recovery but was not run.

The corners of the characteristics below are typical (tt devices, typical resistors and capacitors, 3.3 V, 27 C), slow_cold (ss devices, wcs resistors and capacitors, 3.0 V, -40 C) and fast_hot (ff devices, bcs resistors and capacitors, 3.6 V, 85 C).

## Trim

The trim sets the bias current, and with it the op-amp bandwidth, to its target of 5.0 uA at 27 C. The sense current is 16 fixed units plus the code, against 23 units at the target code of 7. The trim brings untrimmed currents of 0.705 to 1.509 times the target within 5%, and the process corners at 27 C lie at 0.792 (ss, wcs) and 1.343 (ff, bcs), with 12.4% of room on each side.

1. Hold the part at 27 C and 3.3 V, with ISENSE held at 1.0 V, and release PD. Wait 100 us for the bias to start.
2. Step TRIM[3:0] through the codes 0 to 15, 20 us a code, and read the ISENSE current of each code 10 to 20 us after its change.
3. Choose the code whose current lies nearest 5.0 uA, the lower code on a tie, and keep it on TRIM[3:0].

`phoq/trim.py` does exactly this on the bias block alone. The chosen code sets the current within 5% at every supply of the range at 27 C (trim row below). On 500 fixed-seed mismatch samples of the bias at each process extreme (`make trim-spread`, record in `doc/trim_spread.md`, commit a239b5d) the worst trimmed error was 3.05% at ff and 1.87% at ss, and no sample missed 5%.

![Sense current against code](trim.png)

## Power-down and wake-up

While PD is high every bias leg is off, a clamp holds the output driver of every op-amp off, the reference buffer is off and a switch ties VREFI to the VREF pin, each pole capacitor is held at VREFI by its hold switch, and the buffer input is switched from IN to VREF (MUTE). The sections then draw no DC current from the VREF pin, so the pin keeps its level through the power-down (within 0.08 mV after 2 ms and 10 ms, table below). When you release PD the bias starts within a few microseconds, HOLD opens, and a settle window of about 110 us at typical begins. During the window SETTLE closes a switch across every pole resistor, so that each capacitor charges to its own stage's DC level through tens of kilohms, op-amp offsets included, while the input stays muted. At the end of the window the settle switches open and IN is reconnected.

The times below come from the wake and frame benches of the clean-clone run at commit 70b2410, with section i1 extracted. The wake bench starts in power-down, and the frame bench starts from the active operating point, runs a 1 ms frame and holds PD for 2 ms or 10 ms before the release. Each run lasts 35 ms after release, five time constants of the slowest pole at slow_cold, so an output that drifts out of its band late would be seen.

| Phase | typical | slow_cold | fast_hot |
|---|---|---|---|
| Bias within 5% of its current, from PD release | 2.09 us | 2.48 us | 1.81 us |
| SETTLE falls, from PD release | 111.7 us | 166.6 us | 80.8 us |
| Every output within 5 mV, from PD release | 111.7 us | 166.6 us | 80.9 us |
| Largest excursion of any output from its operating point, 1 ms to 35 ms | 0.39 mV | 0.09 mV | 0.61 mV |
| Every output within 5 mV of its active level, after a 1 ms frame and 2 ms or 10 ms of PD | 111.7 us | 166.6 us | 80.9 us |
| VREF pin at release against its active level, after 2 ms and 10 ms of PD | -0.07 and -0.01 mV | -0.07 and -0.01 mV | -0.08 and -0.02 mV |

### Start of a frame

A receiver plans its frame by the time from PD release until the outputs can be used. The tone bench runs a 1 kHz tone of 200 mV peak through the release and reads the suppression of I against Q in one-period windows slid by 50 us. The table gives the end of the first window from which every later one reads at least 45 dB. The network's own response to the tone coming on sets most of it: the ideal pole pair at the corner's RC, with the tone switched on at the phase at which MUTE released it, needs nearly the same time after MUTE falls, and at the worst phase of the tone up to 1.5 ms more.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| MUTE falls and IN is connected, from PD release | 111.7 us | 166.6 us | 80.8 us |
| Every later window at least 45 dB, from PD release | 2300 us | 2700 us | 2300 us |
| Ideal network at the corner's RC, from the tone coming on, same phase | 2150 us | 2550 us | 2200 us |
| Ideal network, worst of 12 phases of the tone | 3650 us | 3950 us | 3300 us |

Plan a frame by the worst phase. The fall of MUTE plus the ideal network's worst phase gives about 4.1 ms after PD release at slow_cold, 3.8 ms at typical and 3.4 ms at fast_hot. This is an estimate from the ideal network, because the tone bench runs one phase only.

![Wake-up of every section output](wake.png)

## Electrical characteristics

Every figure below comes from one run of `make check` (`.ci/run` on a clean clone) at commit 70b2410, unless its row says otherwise. Minimum and maximum are taken over the three corners, and typical is the typical corner. The source column says what was simulated: extracted means section i1 from its drawn layout with every other block as its schematic netlist (transistors, kit resistors and capacitors, estimated wire loads, and the zero-bias junction of each pole well, which extraction leaves out), schematic means schematic netlists alone, and model means the Verilog-A model.

| Parameter | Min | Typ | Max | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| Opposite-sideband suppression, 300 Hz to 3 kHz, after trim | 67.32 dB | 70.14 dB | 71.44 dB | at least 45 dB | extracted | sideband |
| Same, before trim (code 7) | 67.80 dB | 70.14 dB | 70.75 dB | | extracted | sideband |
| Same, 30 mismatch samples at typical after trim | 51.19 dB | | 65.89 dB | at least 40 dB | extracted | sideband |
| Suppression of a 1 kHz tone of 200 mV peak, from PD release | 67.44 dB | 69.97 dB | 73.53 dB | at least 45 dB | extracted | tone |
| Trimmed bias current error at 27 C, 3.0 to 3.6 V | 0.07% | 0.30% | 0.71% | at most 5% | schematic | trim |
| Sense current at the chosen code, 27 C and 3.3 V | 4.968 uA | 4.985 uA | 4.993 uA | | schematic | trim |
| Wake-up, every output within 5 mV of its settled value after PD release | 80.9 us | 111.7 us | 166.6 us | at most 500 us | extracted | wake |
| Same, 3 mismatch samples at typical | 107.8 us | | 110.3 us | at most 500 us | extracted | wake |
| Same, after a 1 ms frame and 2 ms or 10 ms of power-down, VREF through 50 kOhm | 80.9 us | 111.7 us | 166.6 us | at most 500 us | extracted | frame |
| Bias start-up after a supply ramp or PD release | 1.82 us | 2.11 us | 2.52 us | at most 100 us | schematic | startup |
| Settle error of the slowest section at the end of its window | 0.04 mV | 0.26 mV | 0.35 mV | at most 2 mV | schematic | settle |
| Active supply current, input at mid-rail | | 701.9 uA | 961.5 uA | at most 760 uA at typical | extracted | supply |
| Power-down supply current | | 0.015 nA | 2.48 nA | at most 100 nA at fast_hot | extracted | supply |
| Least phase margin of the op-amp loops | 72.1 deg | 72.7 deg | 73.2 deg | at least 60 deg | extracted | loop |
| Phase margin of the reference buffer, the lesser of active and settle mode | 74.4 deg | 76.3 deg | 82.6 deg | at least 60 deg | extracted | loop |
| Feedback pole of the gain pair over the crossover | 5.51 | 6.57 | 8.32 | at least 5 | extracted | loop |
| Op-amp output drive, least of source and sink at VREF plus and minus 200 mV | 33.0 uA | 49.5 uA | 68.0 uA | at least 30 uA | schematic | drive |
| Output noise density at 1 kHz, noisier of I and Q | 913 nV/rtHz | 1055 nV/rtHz | 1140 nV/rtHz | | extracted | noise |
| Output noise, 300 Hz to 3 kHz, noisier of I and Q | 43.4 uV | 49.9 uV | 54.4 uV | | extracted | noise |
| Dynamic range against 200 mV peak, 300 Hz to 3 kHz | 68.29 dB | 69.05 dB | 70.27 dB | 67 dB goal | extracted | noise |
| Supply rejection at I and Q, least of 100 Hz and 1 kHz, VREF steady | 61.7 dB | 68.0 dB | 68.0 dB | | extracted | rejection |
| Same, VREF following VDD through its 100 kOhm divider and 100 nF | 10.6 dB | 10.7 dB | 10.7 dB | | extracted | rejection |
| Model against transistors, worst in-band suppression | 0.25 dB | 1.39 dB | 1.32 dB | at most 2 dB | model and extracted | model |
| Suppression on the model after trim | 67.57 dB | 71.53 dB | 72.76 dB | at least 45 dB, 52 dB at typical (stretch) | model | model |
| Gain pair R2/R1 error of the drawn section, 30 mismatch samples | | | 0.211% | at most 0.3% | extracted | match |
| MIM of the whole macro, counted from the netlists | | 174,452 um2 | | at most 174,800 um2 (rule MIM.gR) | schematic and drawn | `make poles` |

The active current is limited at typical only, and its fast_hot figure is given for information. It includes 30 uA for the reference buffer. The power-down current is limited at fast_hot, and its typical figure is given for information. The settle, output drive, feedback pole, model_band and wake_after_frame rows are the design's own, and the gain pair row belongs to the drawn section's own configuration. The noise, supply rejection and start-of-frame figures gate nothing.

![Suppression against frequency](suppression.png)

### Noise

The noise bench runs `.noise` on the whole macro at the trimmed code, with the input at mid-rail through its 10 kOhm, and integrates the output noise density of I and of Q from 300 Hz to 3 kHz. Most of it is the thermal noise of the pole resistors, which at each section output is 4kT/C times its share in band whatever the resistance. Before the macro is run, the bench checks the kit's noise models at the corner against 4kTR: a pole resistor unit, a gain resistor unit, the input switch and a settle switch, each closed and driven from an AC current source at mid-rail, read 1.000, 1.000, 1.008 and 1.007 times 4kTR at typical, and within 1.000 to 1.009 at the other corners. The pole capacitors are 3.4 times smaller than the first build's, so to fit the kit's MIM budget, and the dynamic range fell from 71.7 to 73.8 dB to the 68.3 to 70.3 dB above.

### Supply rejection

With VREF steady, a ripple on VDD reaches I and Q 61.7 dB down or more at 100 Hz and 1 kHz (fast_hot, 100 Hz), and 67.8 dB down or more at the other corners. With VREF taken from a divider of VDD, half of the ripple reaches the pin, filtered only by the 100 nF and the 50 kOhm of the divider (a 32 Hz pole). The network treats VREF against the input as a signal, so the ripple that reaches the pin appears at I and Q like an input: the rejection is only about 10.6 dB at 100 Hz. If your VREF comes from the supply, filter it harder, for example with 1 uF, or feed the input from the same reference.

### Distortion

`make distortion` runs the whole macro from its active operating point with a tone through the 10 kOhm source, and reads the harmonics of I and Q over whole periods. `doc/distortion.md` holds the figures at 300 Hz and 1 kHz and the 1 kHz level sweep to 500 mV peak, at typical and slow_cold, with the commit of its run. At 200 mV peak the THD of I and Q is -101.2 dB or less at typical and -103.1 dB or less at slow_cold, at both tones, and at 500 mV peak -91.1 dB and -92.5 dB (run at commit 8f2d723, on the first build's pole network, not run again on the reduced one). The harmonics grow with the level, about 10 dB from 200 to 500 mV, mostly the second.

## Model

The Verilog-A model in `model/` is for system simulation and for records too long for transistors. Each section is its pole resistor, a ladder of twelve segments that carries the resistor's body capacitance from the netlist (the first seven to the section input, as over the well), its capacitor, its gain pair R2 = gain R1 and an op-amp of one pole at GBW / A0, written with `ddt`, and the buffer is the same op-amp as a follower. The reference buffer is its closed-loop output impedance, a resistance in series with an inductance, between the VREF pin and VREFI, where the sections' capacitors return. `model/cascade.spice` connects them as the macro (`phoq_model`) and adds the output loads (`phoq_model_loaded`). Compile it with `make model` and load `build/model/section.osdi`, `build/model/follower.osdi` and `build/model/reference.osdi` with the `osdi` command of ngspice.

The parameters come from transistor runs at the corner and trim code of interest, which `python3 -m phoq.model` makes under `signoff`. It reads A0 and GBW from the open-loop AC of one op-amp, then fits the pole and gain of every section by complex least squares to that section's own AC from 300 Hz to 3 kHz, with the op-amp's closed-loop factor inside the fitted form. It fits the reference buffer's output impedance, from an AC current into VREFI of the buffer as drawn in the schematic, over the same band. The model is linear and has no power-down, hold or settle path, so it cannot stand in for the wake-up, supply or start-up figures.

The figures below come from the model bench of the clean-clone run at commit 70b2410, with section i1 extracted in the transistor runs.

| Figure | slow_cold | typical | fast_hot | Limit |
|---|---|---|---|---|
| Trim code | 13 | 7 | 1 | |
| Op-amp A0, loaded by two gain pairs | 78.3 dB | 75.5 dB | 71.8 dB | |
| Op-amp GBW | 1.970 MHz | 2.395 MHz | 2.827 MHz | |
| Reference buffer output impedance | 13.45 Ohm and 547.3 uH | 12.84 Ohm and 377.4 uH | 12.91 Ohm and 280.5 uH | |
| Worst suppression, transistors (extracted) | 71.44 dB | 70.14 dB | 67.32 dB | at least 45 dB |
| Worst suppression, model | 72.76 dB | 71.53 dB | 67.57 dB | at least 45 dB (model_band), 52 dB at typical (stretch) |
| Model against transistors | 1.32 dB | 1.39 dB | 0.25 dB | at most 2 dB |

The model reads 0.2 to 1.4 dB away from the transistors. The fit leaves an rms error of 1e-4 to 3.5e-4 of each section's gain over the band, a magnitude shape common to every section that points at the op-amp's DC gain as the bench measures it (see the design notes, section "Model"). Before the pole resistor became a ladder in the model, the reduced network read 3.30 dB from the transistors at typical and 5.59 dB at slow_cold.

On the model of the first build's pole network, with the reference buffer's impedance and the trim at code 7, `make long` recorded the following at typical (`doc/long_runs.md`, run at commit 8f2d723). It was not run again on the reduced network.

| Figure | Value |
|---|---|
| Suppression from the spectrum of I + jQ, 1 s tones, 4-term Blackman-Harris window, 1 Hz bins | 70.73 dB at 300 Hz, 69.62 dB at 1 kHz, 69.33 dB at 3 kHz |
| Yield at 45 dB, 10000 samples with the section spreads of 60 transistor mismatch samples | 99.98% (9998 of 10000; Wilson 95% interval 99.93% to 99.99%) |
| 0.1% and 50% points of the worst in-band suppression | 46.17 dB and 55.69 dB |
| Worst drawn sample | 43.33 dB |

The 60 mismatch samples on transistors of the same run, each on its own fit, read 49.19 dB at worst.

## Layout

![Section i1](section_layout.png)

Section i1 is drawn from the kit's PCells, 518.2 x 264.6 um, with its op-amp, its gain pair interdigitated between dummies, its pole resistor with its first 25 of 43 units over an n-well tied to the input, its 23 capacitor cells and its hold and settle switches. It passes the kit's DRC deck and LVS, and its extraction replaces its schematic in every macro bench. Its gain pair matches within 0.211% in every one of 30 mismatch samples, against the 0.3% limit.

## Runs

| Run | What it made |
|---|---|
| `.ci/run` on a clean clone at commit 70b2410: pytest (319 tests passed), then `signoff run` on `signoff/phoq.toml` and `signoff/section.toml`, 40.6 minutes on 8 cores | every figure of the electrical characteristics, the wake-up, start-of-frame, noise and model tables, and the curves (`make curves` on its run folders). Both configurations ended SIGNOFF PASS, and the seven planted faults were each caught. |
| `make poles` on the sources of commit 70b2410 | the pole network, the drawn pole and the MIM count |
| `make trim-spread` at commit a239b5d | the trim spread of the bias (`doc/trim_spread.md`) |
| `make distortion` at commit 8f2d723, first build's pole network | the distortion and level sweep (`doc/distortion.md`) |
| `make long` at commit 8f2d723, at typical, first build's pole network | the spectra and the yield of the model (`doc/long_runs.md`) |
| `signoff sim crossings/crossings.toml` at each crossing, at commit bc709b5, and at loads_to_vss_typical again at db1ef5a, first build's pole network | the crossings of process, supply and temperature and the output loads returned to VSS (`doc/crossings.md`) |

The planted faults of that run, and the figure that caught each, are listed below.

| Fault | Caught by |
|---|---|
| start-up device left out | startup, 150 us against at most 100 us |
| settle timer capacitor ten times too large | wake, 1699.8 us at slow_cold against at most 500 us |
| one settle switch with its gates tied off | settle, 15.55 mV against at most 2 mV |
| MUTE released at PD release instead of at the end of settle | function (tone), 40.07 dB at slow_cold against at least 45 dB |
| one of the 11 unit capacitors of section q4 left out | model_band, 26.58 dB against at least 45 dB |
| the reference buffer's enable taken from PD instead of its complement | suppression, 1.23 dB at fast_hot (1.23 to 1.82 dB) against at least 45 dB |
| one R2 unit of the drawn section left unconnected | gain_match of the drawn section, 25.12% against at most 0.3% |
