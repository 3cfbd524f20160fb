# Crossings of the specification's ranges

PHOQ is signed off at three locked corners: typical (tt, 3.3 V, 27 C), slow_cold (ss with wcs resistors, capacitors and HBT, 3.0 V, -40 C) and fast_hot (ff with bcs, 3.6 V, 85 C). Those corners pair slow process with cold and low supply, and fast process with hot and high supply. The specification's ranges also allow the other pairings, so each block's shortest bench was run once at the crossings below, outside CI. The configuration is `signoff/crossings.toml`. It has the benches of `signoff/phoq.toml`, its own corners, and its own rows with the specification's limits. It includes no locked file, and the Makefile does not run it, so CI does not run it either.

## Cases

| Case | Process | res, cap, hbt | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| ff_hot_low | ff | bcs | 3.0 | 85 |
| ss_hot_low | ss | wcs | 3.0 | 85 |
| ff_cold_high | ff | bcs | 3.6 | -40 |
| ss_bcs | ss | bcs | 3.3 | 27 |
| ff_wcs | ff | wcs | 3.3 | 27 |
| loads_to_vss_typical, _slow_cold, _fast_hot | as the locked corner | as the locked corner | as the locked corner | as the locked corner |

In the loads_to_vss cases the two 100 kOhm output loads of the fixture return to VSS instead of VREF. Each output then carries 16.5 uA of DC load at 3.3 V, which the output op-amp must source from its second-stage current source while it drives the signal.

## Running a case

Run one bench at one case, on one core, with its own output folder:

```
signoff sim signoff/crossings.toml BENCH --corner CASE -j 1 --out build/crossings/BENCH.CASE
```

Note that `--corner` replaces the corners of every row, so a row that is limited to other cases is still printed as met or missed. Read the trim row only at ss_bcs and ff_wcs, because it is defined at 27 C. The command exits with 1 when a row is missed.

## Output loads on VSS

`benches/fixture.spice` holds `.param loads_to_vss=0` and returns the loads to VSS under `.if (loads_to_vss == 1)`. The loads_to_vss corners set `loads_to_vss = 1` in their params. With the default, every bench that includes the fixture gets exactly its former netlist. The typical sideband run gave 58.771 dB before and after the change, with byte-identical AC output for both trim codes.

The corner's params are written into the header, which the command benches include at the top of each deck. Because the last `.param` wins, the fixture's default would override the corner's value. The runs below therefore used one more change, in `phoq/ngspice.py`: `compose()` repeats the header's own `.param` lines that follow `vdd` after the bench circuit. A locked corner has none, so its decks are unchanged. This change is not committed. Until it is, a loads_to_vss corner runs with the loads on VREF and prints the figures of its locked corner.

## Results

Every figure is from the schematic netlists of a clone at commit `6ef9448`, with the fixture change and the `compose()` change applied, and from one run of each bench at each case. The trim search ran at 27 C and 3.3 V on each case's process. It chose code 0 at ff_hot_low, ff_cold_high, ss_bcs and loads_to_vss_fast_hot, code 12 at ss_hot_low, ff_wcs and loads_to_vss_slow_cold, and code 6 at loads_to_vss_typical. Every row is met.

| Case | Bench | Figure | Limit | Result |
|---|---|---|---|---|
| ff_hot_low | startup | 1.88 us | at most 100 us | met |
| ff_hot_low | trim | 34.4 % at 85 C | at most 5 % at 27 C | printed, not judged |
| ff_hot_low | loop | 72.79 deg | at least 60 deg | met |
| ff_hot_low | wake | 69.24 us | at most 500 us | met |
| ff_hot_low | sideband | 56.10 dB | at least 45 dB | met |
| ss_hot_low | startup | 2.22 us | at most 100 us | met |
| ss_hot_low | trim | 38.2 % at 85 C | at most 5 % at 27 C | printed, not judged |
| ss_hot_low | loop | 74.41 deg | at least 60 deg | met |
| ss_hot_low | wake | 81.43 us | at most 500 us | met |
| ss_hot_low | sideband | 59.21 dB | at least 45 dB | met |
| ff_cold_high | startup | 1.99 us | at most 100 us | met |
| ff_cold_high | trim | 34.6 % at -40 C | at most 5 % at 27 C | printed, not judged |
| ff_cold_high | loop | 71.81 deg | at least 60 deg | met |
| ff_cold_high | wake | 163.89 us | at most 500 us | met |
| ff_cold_high | sideband | 58.55 dB | at least 45 dB | met |
| ss_bcs | startup | 1.90 us | at most 100 us | met |
| ss_bcs | trim | 1.79 % | at most 5 % | met |
| ss_bcs | loop | 72.86 deg | at least 60 deg | met |
| ss_bcs | wake | 104.03 us | at most 500 us | met |
| ss_bcs | sideband | 57.37 dB | at least 45 dB | met |
| ff_wcs | startup | 2.19 us | at most 100 us | met |
| ff_wcs | trim | 0.85 % | at most 5 % | met |
| ff_wcs | loop | 73.86 deg | at least 60 deg | met |
| ff_wcs | wake | 119.34 us | at most 500 us | met |
| ff_wcs | sideband | 60.36 dB | at least 45 dB | met |
| loads_to_vss_typical | sideband | 58.77 dB | at least 45 dB | met |
| loads_to_vss_typical | wake | 111.72 us | at most 500 us | met |
| loads_to_vss_typical | tone | 64.50 dB | at least 45 dB | met |
| loads_to_vss_slow_cold | sideband | 62.40 dB | at least 45 dB | met |
| loads_to_vss_slow_cold | wake | 165.03 us | at most 500 us | met |
| loads_to_vss_fast_hot | sideband | 56.11 dB | at least 45 dB | met |
| loads_to_vss_fast_hot | wake | 81.63 us | at most 500 us | met |

The trimmed current at 85 C and -40 C is off target by design. The bias is a weak-inversion beta multiplier on rhigh, so its current rises with temperature and lets the op-amp bandwidth follow the filter poles. The trim row is stated at 27 C only.

## Margins

Every bcs case sits on code 0, the lowest code. At ss_bcs code 0 reads 4.911 uA, so the untrimmed current there can rise by only about 7 % more before the trim row is missed. Keep this in mind if the bias resistor or the trim units change.

Suppression has its worst point at or near 300 Hz in every case, and ff_hot_low gives the least (56.10 dB). The cause is the last pole unit of section i1, which was shortened from 137.385 um to 127.375 um to suit the extracted capacitor node, while the sideband bench still simulates the schematic of i1. A check run at typical with the former length gave 66.58 dB with its worst point at 2.6 kHz, against 58.77 dB with the new length. To mend it, bring the extracted netlist of section i1 into the sideband bench, or keep the former length in the schematic until then.

The loop bench also prints the gain pair's feedback pole over the crossover (`loop.feedback_ratio`, at least 5 in `signoff/phoq.toml`). It reads 5.015 at ff_wcs, the least of these cases, because wcs resistors slow the feedback pole while fast devices raise the crossover. This configuration has no row on it.

## Loop gain with the loads on VSS

The loop bench holds its own chain-end loads on VREF and does not read `loads_to_vss`, so its rows are limited to the first five cases. A check copy of `benches/loop.sp` with every chain-end load on VSS gave the following least phase margins, all set by the output section.

| Corner | Loads on VREF | Loads on VSS | Limit | Result |
|---|---|---|---|---|
| typical | 73.22 deg | 70.65 deg | at least 60 deg | met |
| slow_cold | 73.57 deg | 69.59 deg | at least 60 deg | met |
| fast_hot | 72.77 deg | 70.82 deg | at least 60 deg | met |

The DC load (15 to 18 uA over the supply range) takes a large share of the second-stage source, which is 50 uA at 5 uA of bias and less when cold. The driver transistor then runs at lower current and the output pole moves down, which costs most at slow_cold.

## Operating point with the loads on VSS

At commit `decad12` the sideband and wake benches stopped at loads_to_vss_typical on the active operating point. Gmin stepping and source stepping failed, and ngspice's transient fallback then failed with "timestep too small". `run_with_code()` in `phoq/ngspice.py` tries its solver aids (KLU, 10 TOhm shunts, the timer ramp nodeset) only when the transient fallback succeeds, so none of them was tried. Each of four aids, tried alone, reached the active operating point of that deck directly, with 4.994 uA of sense current and SETTLE, MUTE and HOLD low. At `6ef9448` the same case reaches its operating point and both benches run.

The stop is numerical, and it can come back with any change of the netlist. To avoid it, let `run()` raise `TransientOperatingPoint` when the transient fallback of an active operating point fails, so that the aids are tried in turn. With that change at `decad12`, the sideband bench reached the operating point with `.option klu` and gave 67.23 dB, and the wake bench gave 110.55 us.

## Not run

- The settle, supply and drive benches at any crossing, and the trim bench at 3.0 V and 3.6 V for ss_bcs and ff_wcs.
- The tone bench at the five crossings of process, temperature and supply, and at loads_to_vss_slow_cold and loads_to_vss_fast_hot.
- Startup and trim at the loads_to_vss cases, because the start-up bench has no output loads and the output loads do not reach the bias.
- Mismatch samples at any crossing.
- The extracted netlist of section i1, which the sideband bench did not use at `6ef9448`.
