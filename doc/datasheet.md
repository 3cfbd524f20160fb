# PHOQ datasheet

PHOQ is an audio 90-degree phase shifter (Hilbert transformer) for the baseband of a duty-cycled phasing receiver on IHP SG13G2. It splits one audio input into I and Q outputs, with I leading Q by 90 degrees from 300 Hz to 3 kHz. After a four-bit trim of its bias current at 27 C, its amplitude and phase imbalance leave at least 45 dB of opposite-sideband suppression at every corner. Between frames you power it down, and every output is back within 5 mV of its settled value 500 us after you release PD.

A unity-gain buffer drives two chains of five first-order RC op-amp all-pass sections. Every block runs on the thick-oxide sg13_hv devices from one 3.0 to 3.6 V supply.

```
             +--------------+   +----+   +----+       +----+
 IN ----o----| inbuf        |-+-| I1 |---| I2 |- ... -| I5 |---- I
 VREF --+    | mute, buffer | | +----+   +----+       +----+
             +--------------+ | +----+   +----+       +----+
                              +-| Q1 |---| Q2 |- ... -| Q5 |---- Q
                                +----+   +----+       +----+
 PD -------- wake: PD buffers, HOLD, SETTLE, MUTE, settle timer
 TRIM[3:0] - bias: rhigh beta multiplier, trim, gate line ------- ISENSE
```

Each section is an op-amp with an equal gain pair (R1 = R2, 38 kOhm at typical), a pole resistor of long rhigh units and a pole capacitor of identical cap_cmim cells. The ten poles are placed for a band four times wider than the one used (150 Hz to 6 kHz), so the common shift of every RC over process and temperature only slides the band. The bias is a weak-inversion beta multiplier on rhigh, so the op-amp bandwidth follows the poles over temperature, and the trim removes its process spread.

The design poles below are those that `phoq/poles.py` placed and wrote into `spice/sections.spice`, each tuned on its own section at typical (on the extraction for i1).

| Section | i1 | i2 | i3 | i4 | i5 | q1 | q2 | q3 | q4 | q5 |
|---|---|---|---|---|---|---|---|---|---|---|
| Design pole (Hz) | 125.57 | 431.00 | 1230.89 | 3661.75 | 23389.49 | 38.48 | 245.78 | 731.18 | 2088.15 | 7167.09 |
| Capacitor cells | 72 | 45 | 41 | 34 | 34 | 129 | 51 | 44 | 37 | 32 |

## Pins

| Pin | Type | Direction | Range | Function |
|---|---|---|---|---|
| VDD | supply | input | 3.0 to 3.6 V | supply |
| VSS | supply | input | 0 V | ground and substrate |
| VREF | analog | input | VDD/2 | reference of the hold and mute switches |
| IN | analog | input | VREF plus and minus 200 mV, from a 10 kOhm source | audio input |
| I | analog | output | VREF plus and minus 200 mV, into 5 pF to VSS and 100 kOhm to VREF | in-phase output, leads Q by 90 degrees |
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
| Input amplitude | | | 200 mV peak |
| Input source resistance | | 10 kOhm | |
| Output load, each of I and Q | | 5 pF to VSS and 100 kOhm to VREF | |

The corners of the characteristics below are typical (tt devices, typical resistors and capacitors, 3.3 V, 27 C), slow_cold (ss devices, wcs resistors and capacitors, 3.0 V, -40 C) and fast_hot (ff devices, bcs resistors and capacitors, 3.6 V, 85 C).

## Trim

The trim sets the bias current, and with it the op-amp bandwidth, to its target of 5.0 uA at 27 C. The sense current is 16 fixed units plus the code, against 22 units at the target code of 6.

1. Hold the part at 27 C and 3.3 V, with ISENSE held at 1.0 V, and release PD. Wait 100 us for the bias to start.
2. Step TRIM[3:0] through the codes 0 to 15, 20 us a code, and read the ISENSE current of each code 10 to 20 us after its change.
3. Choose the code whose current lies nearest 5.0 uA, the lower code on a tie, and keep it on TRIM[3:0].

`phoq/trim.py` does exactly this on the bias block alone. The chosen code sets the current within 5% at every supply of the range at 27 C (trim row below). Note that fast_hot chooses code 0, the lowest code, at 2.0% under the target, so a part faster than that corner has no code left below it.

![Sense current against code](trim.png)

## Power-down and wake-up

While PD is high every bias leg is off, each pole capacitor is held at VREF by its hold switch, and the buffer input is switched from IN to VREF (MUTE). When you release PD the bias starts within a few microseconds, HOLD opens, and a settle window of about 110 us at typical begins. During the window SETTLE closes a switch across every pole resistor, so that each capacitor charges to its own stage's DC level through tens of kilohms, op-amp offsets included, while the input stays muted. At the end of the window the settle switches open and IN is reconnected.

The times below come from the wake bench of the clean-clone run at commit abed2b8, with section i1 extracted.

| Phase | typical | slow_cold | fast_hot |
|---|---|---|---|
| Bias within 5% of its current, from PD release | 2.05 us | 2.38 us | 1.84 us |
| SETTLE falls, from PD release | 110.6 us | 165.0 us | 81.5 us |
| Every output within 5 mV, from PD release | 110.6 us | 165.0 us | 81.5 us |

![Wake-up of every section output](wake.png)

## Electrical characteristics

Every figure below comes from one run of `make check` (`.ci/run` on a clean clone) at commit abed2b8, unless its row says otherwise. Minimum and maximum are taken over the three corners, and typical is the typical corner. The source column says what was simulated: extracted means section i1 from its drawn layout with every other block as its schematic netlist (transistors, kit resistors and capacitors, estimated wire loads), schematic means schematic netlists alone, and model means the Verilog-A model.

| Parameter | Min | Typ | Max | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| Opposite-sideband suppression, 300 Hz to 3 kHz, after trim | 65.6 dB | 67.1 dB | 71.0 dB | at least 45 dB | extracted | sideband |
| Same, before trim (code 6) | 65.1 dB | 67.1 dB | 71.0 dB | | extracted | sideband |
| Same, 30 mismatch samples at typical after trim | 49.7 dB | | 63.9 dB | at least 40 dB | extracted | sideband |
| Suppression of a 1 kHz tone of 200 mV peak, from PD release | 70.5 dB | 71.4 dB | 74.7 dB | at least 45 dB | extracted | tone |
| Trimmed bias current error at 27 C, 3.0 to 3.6 V | 0.03% | 0.11% | 2.07% | at most 5% | schematic | trim |
| Sense current at the chosen code, 27 C and 3.3 V | 4.900 uA | 4.994 uA | 5.048 uA | | schematic | trim |
| Wake-up, every output within 5 mV of its settled value after PD release | 81.5 us | 110.6 us | 165.0 us | at most 500 us | extracted | wake |
| Same, 3 mismatch samples at typical | 108.8 us | | 112.7 us | at most 500 us | extracted | wake |
| Bias start-up after a supply ramp or PD release | 1.72 us | 2.08 us | 2.30 us | at most 100 us | schematic | startup |
| Settle error of the slowest section at the end of its window | 0.03 mV | 0.09 mV | 0.11 mV | at most 2 mV | schematic | settle |
| Active supply current, input at mid-rail | | 673.2 uA | 908.1 uA | at most 760 uA at typical | extracted | supply |
| Power-down supply current | | 0.015 nA | 2.39 nA | at most 100 nA at fast_hot | extracted | supply |
| Least phase margin of the op-amp loops | 72.8 deg | 73.2 deg | 73.6 deg | at least 60 deg | extracted | loop |
| Feedback pole of the gain pair over the crossover | 5.03 | 5.92 | 7.52 | at least 5 | extracted | loop |
| Op-amp output drive, least of source and sink at VREF plus and minus 200 mV | 33.5 uA | 50.0 uA | 67.0 uA | at least 30 uA | schematic | drive |
| Model against transistors, worst in-band suppression | 1.11 dB | 1.24 dB | 1.50 dB | at most 2 dB | model and extracted | model |
| Suppression on the model after trim | 67.1 dB | 68.4 dB | 69.9 dB | at least 45 dB, 52 dB at typical (stretch) | model | model |
| Gain pair R2/R1 error of the drawn section, 30 mismatch samples | | | 0.115% | at most 0.3% | extracted | match |

The active current is limited at typical only, and its fast_hot figure is given for information. The power-down current is limited at fast_hot, and its typical figure is given for information. The settle, output drive, feedback pole and model_band rows are the design's own, and the gain pair row belongs to the drawn section's own configuration.

![Suppression against frequency](suppression.png)

## Model

The Verilog-A model in `model/` is for system simulation and for records too long for transistors. Each section is its pole resistor and capacitor, its gain pair R2 = gain R1 and an op-amp of one pole at GBW / A0, written with `ddt`, and the buffer is the same op-amp as a follower. `model/cascade.spice` connects them as the macro (`phoq_model`) and adds the output loads (`phoq_model_loaded`). Compile it with `make model` and load `build/model/section.osdi` and `build/model/follower.osdi` with the `osdi` command of ngspice.

The parameters come from transistor runs at the corner and trim code of interest, which `python3 -m phoq.model` makes under `signoff`. It reads A0 and GBW from the open-loop AC of one op-amp, then fits the pole and gain of every section by complex least squares to that section's own AC from 300 Hz to 3 kHz, with the op-amp's closed-loop factor inside the fitted form. The model is linear and has no power-down, hold or settle path, so it cannot stand in for the wake-up, supply or start-up figures.

The figures below come from the model bench of the clean-clone run at commit abed2b8, with section i1 extracted in the transistor runs.

| Figure | slow_cold | typical | fast_hot | Limit |
|---|---|---|---|---|
| Trim code | 12 | 6 | 0 | |
| Op-amp A0, loaded by two gain pairs | 79.9 dB | 77.1 dB | 73.4 dB | |
| Op-amp GBW | 1.747 MHz | 2.117 MHz | 2.487 MHz | |
| Worst suppression, transistors (extracted) | 65.56 dB | 67.11 dB | 71.05 dB | at least 45 dB |
| Worst suppression, model | 67.06 dB | 68.36 dB | 69.94 dB | at least 45 dB (model_band), 52 dB at typical (stretch) |
| Model against transistors | 1.50 dB | 1.24 dB | 1.11 dB | at most 2 dB |

The model reads 1.1 to 1.5 dB away from the transistors, because it leaves out the body capacitance spread along each pole resistor and gain pair, which gives each section a shape that no pole or gain can take. The fit leaves an rms error of 1e-4 to 3e-4 of each section's gain over the band.

On that model at typical, `make long` records the following (`doc/long_runs.md`, run at commit c3a82a6).

| Figure | Value |
|---|---|
| Suppression from the spectrum of I + jQ, 1 s tones, 4-term Blackman-Harris window, 1 Hz bins | 70.69 dB at 300 Hz, 69.65 dB at 1 kHz, 69.72 dB at 3 kHz |
| Yield at 45 dB, 10000 samples with the section spreads of 60 transistor mismatch samples | 99.94% (9994 of 10000) |
| 0.1% and 50% points of the worst in-band suppression | 45.98 dB and 55.62 dB |
| Worst drawn sample | 43.34 dB |

The 60 mismatch samples on transistors, each on its own fit, read 49.38 dB at worst, and the 30 samples of the sideband bench 49.7 dB.

## Layout

![Section i1](section_layout.png)

Section i1 is drawn from the kit's PCells, 568.2 x 297.8 um, with its op-amp, its gain pair interdigitated between dummies, its pole resistor, its 72 capacitor cells and its hold and settle switches. It passes the kit's DRC deck and LVS, and its extraction replaces its schematic in every macro bench. Its gain pair matches within 0.115% in every one of 30 mismatch samples, against the 0.3% limit.

## Runs

| Run | What it made |
|---|---|
| `.ci/run` on a clean clone at commit abed2b8: pytest (170 tests passed), then `signoff run` on `signoff/phoq.toml` and `signoff/section.toml`, 12.7 minutes on 8 cores | every figure of the electrical characteristics and of the model table, and the curves (`make curves` on its run folders). Both configurations ended SIGNOFF PASS, and the six planted faults were each caught. |
| `signoff run --release` on both configurations at commit 0298bda | SIGNOFF PASS for both, with the same figures |
| `make long` at commit c3a82a6, at typical | the spectra and the yield of the model (`doc/long_runs.md`) |
| `signoff sim crossings/crossings.toml` at each crossing | the crossings of process, supply and temperature and the output loads returned to VSS, all met (`doc/crossings.md`) |

The planted faults of that run, and the figure that caught each, are listed below.

| Fault | Caught by |
|---|---|
| start-up device left out | startup, 150 us against at most 100 us |
| settle timer capacitor ten times too large | wake, 1050 us against at most 500 us |
| one settle switch with its gates tied off | settle, 21.17 mV against at most 2 mV |
| MUTE released at PD release instead of at the end of settle | function (tone), 39.98 dB against at least 45 dB |
| one of the 37 unit capacitors of section q4 left out | model_band, 37.42 dB against at least 45 dB |
| one R2 unit of the drawn section left unconnected | gain_match of the drawn section, 25.14% against at most 0.3% |
