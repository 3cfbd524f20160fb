# Crossings of the specification's ranges

PHOQ is signed off at three locked corners: typical (tt, 3.3 V, 27 C), slow_cold (ss with wcs resistors, capacitors and HBT, 3.0 V, -40 C) and fast_hot (ff with bcs, 3.6 V, 85 C). Those corners pair slow process with cold and low supply, and fast process with hot and high supply. The specification's ranges also allow the other pairings, so each block's shortest bench was run once at the crossings below, outside CI. The configuration is `crossings/crossings.toml`. It has the benches of `signoff/phoq.toml`, the drawn section's extraction, its own corners, and its own rows with the specification's limits. It includes no locked file and lies outside `signoff/`, so CI does not run it.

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
signoff sim crossings/crossings.toml BENCH --corner CASE --samples 0 -j 1 --out build/crossings/BENCH.CASE
```

Note that `--corner` replaces the corners of every row, so a row that is limited to other cases is still printed as met or missed. Read the trim row only at ss_bcs and ff_wcs, because it is defined at 27 C. The command exits with 1 when a row is missed.

## Output loads on VSS

`benches/fixture.spice` holds `.param loads_to_vss=0` and returns the loads to VSS under `.if (loads_to_vss == 1)`. The loads_to_vss corners set `loads_to_vss = 1` in their params. With the default, every bench that includes the fixture gets exactly its former netlist. The typical sideband run gave 58.771 dB before and after the change, with byte-identical AC output for both trim codes.

The corner's params are written into the header, which the command benches include at the top of each deck. Because the last `.param` wins, the fixture's default would override the corner's value, so `compose()` in `phoq/ngspice.py` repeats the header's own `.param` lines that follow `vdd` after the bench circuit. A locked corner has none, so its decks are unchanged.

## Results

Two runs made the figures below, one bench at one case each. The first ran at commit `6ef9448` with section i1 as its schematic, and gave the startup, trim and wake figures. The second ran at commit `b0cec9e`, where every bench simulates the extracted netlist of section i1, and gave the sideband, loop, drive, settle and tone figures. The trim search ran at 27 C and 3.3 V on each case's process. It chose code 0 at ff_hot_low, ff_cold_high, ss_bcs and loads_to_vss_fast_hot, code 12 at ss_hot_low, ff_wcs and loads_to_vss_slow_cold, and code 6 at loads_to_vss_typical. Every row is met.

| Case | startup | trim | wake | sideband | loop, least margin | feedback pole over crossover | drive | settle |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 1.88 us | 34.4 % at 85 C, not judged | 69.24 us | 71.09 dB | 72.79 deg | 7.54 | 67.0 uA | 0.08 mV |
| ss_hot_low | 2.22 us | 38.2 % at 85 C, not judged | 81.43 us | 67.76 dB | 74.41 deg | 5.54 | 69.0 uA | 0.01 mV |
| ff_cold_high | 1.99 us | 34.6 % at -40 C, not judged | 163.89 us | 66.70 dB | 71.81 deg | 6.83 | 32.5 uA | 0.14 mV |
| ss_bcs | 1.90 us | 1.79 % | 104.03 us | 69.24 dB | 72.86 deg | 7.48 | 49.0 uA | 0.07 mV |
| ff_wcs | 2.19 us | 0.85 % | 119.34 us | 67.84 dB | 73.86 deg | 5.01 | 50.5 uA | 0.11 mV |
| loads_to_vss_typical | | | 111.72 us | 67.34 dB | | | | |
| loads_to_vss_slow_cold | | | 165.03 us | 65.76 dB | | | | |
| loads_to_vss_fast_hot | | | 81.63 us | 71.23 dB | | | | |
| limit | at most 100 us | at most 5 % at 27 C | at most 500 us | at least 45 dB | at least 60 deg | at least 5 | at least 30 uA | at most 2 mV |

The tone bench at loads_to_vss_typical gave 71.55 dB against at least 45 dB. The untrimmed suppression at code 6 (before_db) lay between 65.33 and 70.96 dB over the eight cases.

The trimmed current at 85 C and -40 C is off target by design. The bias is a weak-inversion beta multiplier on rhigh, so its current rises with temperature and lets the op-amp bandwidth follow the filter poles. The trim row is stated at 27 C only.

## Margins

Every bcs case sits on code 0, the lowest code. At ss_bcs code 0 reads 4.911 uA, so the untrimmed current there can rise by only about 7 % more before the trim row is missed. Keep this in mind if the bias resistor or the trim units change.

The feedback pole reads 5.01 times the crossover at ff_wcs, the least of all cases, because wcs resistors slow the feedback pole while fast devices raise the crossover. The drive reads 32.5 uA at ff_cold_high, where the cold bias current is lowest. Both hold their limits with little to spare.

With section i1 as its schematic, the first run gave 56.10 to 62.40 dB of suppression, because the last pole unit of i1 had been shortened for its extracted capacitor node. The second run, on the extraction, gave the figures above.

## Loop gain with the loads on VSS

The loop bench holds its own chain-end loads on VREF and does not read `loads_to_vss`, so its rows are limited to the first five cases. A check copy of `benches/loop.sp` with every chain-end load on VSS gave the following least phase margins, all set by the output section.

| Corner | Loads on VREF | Loads on VSS | Limit | Result |
|---|---|---|---|---|
| typical | 73.22 deg | 70.65 deg | at least 60 deg | met |
| slow_cold | 73.57 deg | 69.59 deg | at least 60 deg | met |
| fast_hot | 72.77 deg | 70.82 deg | at least 60 deg | met |

The DC load (15 to 18 uA over the supply range) takes a large share of the second-stage source, which is 50 uA at 5 uA of bias and less when cold. The driver transistor then runs at lower current and the output pole moves down, which costs most at slow_cold.

## Operating point with the loads on VSS

At commit `decad12` the sideband and wake benches stopped at loads_to_vss_typical on the active operating point. Gmin stepping and source stepping failed, and ngspice's transient fallback then failed with "timestep too small". The solver aids were tried only after a fallback that succeeded, so none was tried. Each aid alone reached the active operating point of that deck. A failed fallback is now retried with the aids in turn as well.

## Not run

- The supply bench at any crossing, and the trim bench at 3.0 V and 3.6 V for ss_bcs and ff_wcs.
- The tone bench at the five crossings of process, temperature and supply, and at loads_to_vss_slow_cold and loads_to_vss_fast_hot.
- Startup, trim and wake on the extracted netlist of section i1 (the first run used its schematic).
- Mismatch samples at any crossing.
