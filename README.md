# PHOQ

PHOQ is an audio 90-degree phase shifter (Hilbert transformer) hard macro on IHP SG13G2 for the baseband of a duty-cycled phasing receiver. A unity-gain buffer drives two chains of five first-order RC op-amp all-pass sections on the thick-oxide sg13_hv devices. The I output leads the Q output by 90 degrees from 300 Hz to 3 kHz, and after a four-bit trim of the bias current the opposite-sideband suppression must be at least 45 dB at every corner. Between frames the macro powers down, and every section output must be within 5 mV of its settled value 500 us after power-down release.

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

The ten poles are placed for a band four times wider than the one used (150 Hz to 6 kHz, 78.4 dB for the ideal pair), so a common shift of every RC over the corners only slides the band. The bias is a beta multiplier in weak inversion on rhigh, like the filter, so op-amp bandwidth follows the poles over temperature and the trim removes the process spread at 27 C. On wake-up each capacitor node is first held at VREF, then charged to its own stage's DC level through a settle switch across its pole resistor while the input is muted, and the input is then reconnected.

## Results

Every figure below is from the schematic netlists (transistors, kit resistors and capacitors, estimated wire loads), from one `signoff run signoff/phoq.toml` of this tree in a clean clone under `.ci/run` (7 minutes on 8 cores). Each bench first searches the trim code of its own part at 27 C and 3.3 V. The model, the drawn section and the planted faults are not built yet, and are listed in `signoff/pending`.

| Figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Suppression after trim, AC | at least 45 dB | 66.9 dB | 65.4 dB | 70.0 dB | sideband |
| Suppression before trim (code 6), AC | | 66.9 dB | 64.8 dB | 70.1 dB | sideband |
| Trim code chosen | | 6 | 12 | 0 | sideband |
| Suppression, 1 kHz tone from PD release | at least 45 dB | 71.5 dB | 70.6 dB | 77.5 dB | tone |
| Trimmed bias error, worst of 3.0, 3.3, 3.6 V | at most 5% | 0.18% | 1.05% | 2.07% | trim |
| Wake-up after PD release | at most 500 us | 111.5 us | 164.6 us | 82.0 us | wake |
| Least phase margin | at least 60 deg | 71.4 deg | 71.7 deg | 70.9 deg | loop |
| Bias start-up, worst case | at most 100 us | 2.0 us | 2.3 us | 1.7 us | startup |
| Active supply current | at most 760 uA (typical) | 562.9 uA | | 759.5 uA | supply |
| Power-down supply current | at most 100 nA (fast_hot) | 0.014 nA | | 2.15 nA | supply |
| Suppression, 30 mismatch samples at typical | at least 40 dB | 49.6 dB worst (sample 4), 61.7 dB best | | | sideband |
| Wake-up, 3 mismatch samples at typical | at most 500 us | 112.4 us worst, 109.5 us best | | | wake |

The corners are tt at 3.3 V and 27 C (typical), ss with wcs resistors and capacitors at 3.0 V and -40 C (slow_cold), and ff with bcs resistors and capacitors at 3.6 V and 85 C (fast_hot). The active current at fast_hot is printed for information only, because the specification states it at typical.

## Use

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, SciPy and pytest, and `signoff`, the project's sign-off tool. Two commands do all the set-up and checking:

```
make          # runs the macro at typical and prints its suppression and currents
make check    # the test command: pytest, then signoff run signoff/phoq.toml whole
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed is on the pending list, which CI prints. While you design, `signoff sim signoff/phoq.toml BENCH --corner typical` runs one bench at one corner.

Other targets are listed below.

| Target | What it does |
|---|---|
| `make poles` | places the poles, tunes every section at typical and rewrites `spice/sections.spice` and `benches/probed_sections.spice` |
| `make opamp` | op-amp open-loop gain, phase margin, offset and current at typical |
| `make gmid` | regenerates the gm/ID tables in `data/gmid/` from an ngspice sweep |

CI runs `.ci/run`, which installs what it uses and calls `make check`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| VREF | input | VDD/2 from the system, used by the hold and mute switches only |
| IN | input | 200 mV peak audio around VREF, from a 10 kOhm source |
| I, Q | output | I leads Q by 90 degrees, each into 5 pF to VSS and 100 kOhm to VREF |
| PD | input | power-down, active high |
| TRIM[3:0] | input | bias trim code, static; 16 + code units against 22 at target |
| ISENSE | output | copy of the trimmed bias current, 5.0 uA with the pin at 1.0 V |

## Files

Subcircuits are in `spice/`, one block a file, and `spice/sections.spice` is written by `phoq/poles.py`. Benches are in `benches/`, and every macro bench includes the fixture `benches/fixture.spice`. The Python package in `phoq/` holds the suppression, trim, pole, DFT and waveform measurements and the command benches. The sign-off configuration and the pending list are in `signoff/`, tests and their cases are in `tests/`, and the design review table and the design notes are in `doc/`.
