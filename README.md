# PHOQ

PHOQ is an audio 90-degree phase shifter (Hilbert transformer) hard macro on IHP SG13G2 for the baseband of a duty-cycled phasing receiver. A unity-gain buffer drives two chains of five first-order RC op-amp all-pass sections on the thick-oxide sg13_hv devices. The I output leads the Q output by 90 degrees from 300 Hz to 3 kHz, and after a four-bit trim of the bias current the opposite-sideband suppression must be at least 45 dB at every corner. Between frames the macro powers down, and every section output must be within 5 mV of its settled value 500 us after power-down release. The whole macro holds 174,452 um2 of MIM, under the 174,800 um2 that the kit recommends for a whole chip, so that it can be drawn in one cell.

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

The ten poles are placed for a band four times wider than the one used (150 Hz to 6 kHz, 78.4 dB for the ideal pair), so a common shift of every RC over the corners only slides the band. The bias is a beta multiplier in weak inversion on rhigh, like the filter, so op-amp bandwidth follows the poles over temperature and the trim removes the process spread at 27 C. Each pole resistor lies with the first 58% of its length over an n-well tied to its section input, where the shape of its distributed body capacitance cancels, so the capacitors can be 3.4 times smaller than the first build's. Every pole capacitor returns to VREFI, a buffered copy of the VREF pin, so the pin may be fed from a high-impedance divider. In power-down a clamp holds the output driver of every op-amp off, so the sections draw no DC current from the VREF pin and the pin keeps its level through the power-down. On wake-up each capacitor node is first held at VREFI, then charged to its own stage's DC level through a settle switch across its pole resistor while the input is muted, and the input is then reconnected.

## Results

Every figure below comes from one clean-clone run of `.ci/run` at commit `70b2410`, which ran pytest (319 tests passed) and then `signoff run` on `signoff/phoq.toml` and on `signoff/section.toml`, in 40.6 minutes of wall time on 8 cores. Both configurations ended SIGNOFF PASS. In the macro benches section i1 is its extracted layout and every other block is its schematic netlist (transistors, kit resistors and capacitors, estimated wire loads, and the junction of each pole well). The VREF pin is fed through 50 kOhm with 100 nF to VSS, and the output loads return to an ideal VDD/2 of the system. Each bench first searches the trim code of its own part at 27 C and 3.3 V on the bias block alone, and runs at that code.

| Figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Suppression after trim, AC | at least 45 dB | 70.14 dB | 71.44 dB | 67.32 dB | sideband |
| Suppression before trim (code 7), AC | | 70.14 dB | 70.75 dB | 67.80 dB | sideband |
| Trim code chosen | | 7 | 13 | 1 | sideband |
| Suppression, 1 kHz tone from PD release | at least 45 dB | 69.97 dB | 73.53 dB | 67.44 dB | tone |
| Time from PD release until every later one-period window of the tone reads 45 dB | | 2300 us | 2700 us | 2300 us | tone |
| Trimmed bias error, worst of 3.0, 3.3 and 3.6 V | at most 5% | 0.38% | 0.22% | 0.71% | trim |
| Wake-up after PD release, 35 ms run | at most 500 us | 111.7 us | 166.6 us | 80.9 us | wake |
| Wake-up after a 1 ms frame and 2 ms or 10 ms of power-down, 35 ms run | at most 500 us | 111.7 us | 166.6 us | 80.9 us | frame |
| Least phase margin | at least 60 deg | 72.7 deg | 73.2 deg | 72.1 deg | loop |
| Phase margin of the reference buffer, active and in settle mode | at least 60 deg | 76.3 and 84.4 deg | 82.6 and 88.2 deg | 74.4 and 80.1 deg | loop |
| Feedback pole over crossover, least | at least 5 | 6.57 | 5.51 | 8.32 | loop |
| Bias start-up, worst case | at most 100 us | 2.11 us | 2.52 us | 1.82 us | startup |
| Settle error of the slowest section | at most 2 mV | 0.26 mV | 0.04 mV | 0.35 mV | settle |
| Op-amp output drive, least of source and sink | at least 30 uA | 49.5 uA | 33.0 uA | 68.0 uA | drive |
| Active supply current | at most 760 uA (typical) | 701.9 uA | | 961.5 uA | supply |
| Power-down supply current | at most 100 nA (fast_hot) | 0.015 nA | | 2.48 nA | supply |
| Suppression, 30 mismatch samples at typical | at least 40 dB | 51.19 dB worst (sample 19), 65.89 dB best | | | sideband |
| Wake-up, 3 mismatch samples at typical | at most 500 us | 110.3 us worst, 107.8 us best | | | wake |
| Model against transistors, worst in-band suppression | at most 2 dB | 1.39 dB | 1.32 dB | 0.25 dB | model |
| Suppression on the model after trim | at least 45 dB (own row), 52 dB at typical (stretch) | 71.53 dB | 72.76 dB | 67.57 dB | model |
| Dynamic range against 200 mV peak, 300 Hz to 3 kHz | 67 dB goal (stretch) | 69.05 dB | 70.27 dB | 68.29 dB | noise |
| Supply rejection at I and Q, 100 Hz and 1 kHz, least, VREF steady | | 67.95 dB | 67.77 dB | 61.68 dB | rejection |
| Same, VREF following VDD through its divider | | 10.7 dB | 10.6 dB | 10.7 dB | rejection |
| MIM of the whole macro, counted from the netlists | at most 174,800 um2 (rule MIM.gR) | 174,452 um2 | | | `make poles` |

The corners are tt at 3.3 V and 27 C (typical), ss with wcs resistors and capacitors at 3.0 V and -40 C (slow_cold), and ff with bcs resistors and capacitors at 3.6 V and 85 C (fast_hot). The settle, drive, feedback pole, model_band and wake_after_frame rows are the project's own, and the dynamic range, supply rejection and release time are printed rows that gate nothing. The active current at fast_hot is printed for information only, because the specification states it at typical. The active current at typical includes the 30 uA of the reference buffer, within the 710 uA that the design allows while the op-amp keeps its class-A output. Every active operating point of the macro in that run was started from its settle-mode point (see the design notes, section "Reduced pole network"), and each run's log names the aid that reached it.

The seven planted faults of the two configurations were each caught on a printed figure in the same run: the start-up device left out (startup, 150 us), the settle timer capacitor ten times too large (wake, 1699.8 us at slow_cold), one settle switch with its gates tied off (settle, 15.55 mV), MUTE released at PD release (function, 40.07 dB at slow_cold), one unit capacitor of section q4 left out (model_band, 26.58 dB), the reference buffer's enable taken from PD (suppression, 1.23 to 1.82 dB) and one R2 unit of the drawn section left unconnected (gain_match, 25.12%).

The datasheet, `doc/datasheet.md`, gives every figure with its minimum, typical and maximum, its limit and its source, together with the trim procedure, the wake-up timing, the noise, the supply rejection, the distortion, the model and its curves. Records of runs outside CI are kept in `doc/`: the long runs on the model (`doc/long_runs.md`), the distortion and level sweep (`doc/distortion.md`), the trim spread of the bias on 500 mismatch samples at each process extreme (`doc/trim_spread.md`, no sample over 5%) and the crossings (`doc/crossings.md`). The long runs, the distortion record and the crossings ran on the first build's pole network (519 cells, commits 8f2d723 and bc709b5) and were not run again on the reduced network. The trim spread concerns the bias alone, which the reduced network leaves as it was.

### Drawn section

![Section i1](doc/section_layout.png)

Section i1 is drawn by `layout/section.py` from the kit's PCells, 518.2 x 264.6 um, with every size read from the netlists. The gain pair of 4.4 x 500 um units is interdigitated between dummies along the bottom, the pole resistor is a serpentine of 43 units above it with its first 25 rows over an n-well tied to the input, the 23 capacitor cells fill the upper right, and the op-amp and switches sit at the left, with the op-amp's power-down clamp beside the hold switch. Its last pole unit is tuned on its own extraction by `make poles`.

| Check | Result (same run, extracted) |
|---|---|
| DRC, kit deck | no violation |
| LVS | match |
| gain_match, R2/R1 error in 30 samples at typical | 0.211% worst (sample 10), at most 0.3% |

The op-amp's power-down clamp added one mismatch draw to every op-amp, so the 30 gain_match samples and the mismatch samples of the macro benches are a new draw of the same circuits. The gain pair itself did not change (the design notes, section "Drawn section", show both draws).

## Use

You need ngspice 45, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, SciPy, pytest, gdstk and the klayout module (and matplotlib for `make curves`), and `signoff`, the project's sign-off tool. Two commands do all the set-up and checking:

```
make          # runs the macro at typical and prints its suppression and currents
make check    # the test command: pytest, the drawn section's GDS and the compiled model,
              # then signoff run on signoff/phoq.toml and signoff/section.toml, each whole
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off, for each configuration. `SIGNOFF OPEN` means that every item that failed is on the pending list, which CI prints. While you design, `signoff sim signoff/phoq.toml BENCH --corner typical` runs one bench at one corner.

Other targets are listed below.

| Target | What it does |
|---|---|
| `make poles` | places the poles, shares the MIM budget's cells among the sections, tunes every section at typical, rewrites `spice/sections.spice` and `benches/probed_sections.spice`, and tunes section i1 on its extraction |
| `make opamp` | op-amp open-loop gain, phase margin, current and systematic offset (against its 0.5 mV budget) at typical |
| `make opamp-classab` | the same for the class AB candidate, `spice/opamp_classab.spice`, which the macro does not use yet (see the design notes) |
| `make gmid` | regenerates the gm/ID tables in `data/gmid/` from an ngspice sweep |
| `make gds` | draws section i1 into `build/gds/section_i1.gds` |
| `make layout` | draws section i1 and redraws `doc/section_layout.png` |
| `make model` | compiles the Verilog-A model in `model/` with OpenVAF into `build/model/` |
| `make long` | long-tone spectra and a 10000-sample Monte Carlo yield on the model, with spreads from 60 mismatch samples of the sections; writes `doc/long_runs.md` (about 25 minutes, outside CI) |
| `make distortion` | harmonics of I and Q at 300 Hz and 1 kHz and a 1 kHz level sweep to 500 mV peak, at typical and slow_cold; writes `doc/distortion.md` (about 30 minutes beside `make long`, outside CI) |
| `make trim-spread` | the trim routine on the bias alone on 500 mismatch samples at ff and ss, 27 C, each supply; writes `doc/trim_spread.md` (about 26 minutes, outside CI) |
| `make curves` | redraws the datasheet's curves in `doc/` from the last `signoff run` of the macro |

CI runs `.ci/run`, which installs what it uses and calls `make check`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| VREF | input | VDD/2 from the system, into the reference buffer, its tie switch and the mute switch only; every figure holds with the pin fed through 50 kOhm (a 100 kOhm divider) with 100 nF to VSS |
| IN | input | 200 mV peak audio around VREF, from a 10 kOhm source |
| I, Q | output | I leads Q by 90 degrees, each into 5 pF to VSS and 100 kOhm to the system's VDD/2 |
| PD | input | power-down, active high |
| TRIM[3:0] | input | bias trim code, static; 16 + code units against 23 at target |
| ISENSE | output | copy of the trimmed bias current, 5.0 uA with the pin at 1.0 V |

## Files

Subcircuits are in `spice/`, one block a file, and `spice/sections.spice` is written by `phoq/poles.py`. Benches are in `benches/`, and every macro bench includes the fixture `benches/fixture.spice`. The Python package in `phoq/` holds the suppression, trim, pole, DFT, spectrum, noise, distortion and waveform measurements, the section fit, the command benches, the long runs and the curves. The Verilog-A model is in `model/`, and the layout scripts are in `layout/`. The sign-off configurations and the pending list are in `signoff/`. The crossings configuration is in `crossings/`, and the configurations of the long runs, the distortion cases and the trim spread are in `long/`. CI runs none of them. Tests, their cases and the planted fault patches are in `tests/`, and the datasheet, the records of the long runs, the design review table, the crossings and the design notes are in `doc/`.
