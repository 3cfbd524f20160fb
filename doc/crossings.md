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

The figures below come from one run of every bench but the noise and rejection benches at every case, at commit `bc709b5`, with `signoff sim crossings/crossings.toml sideband trim wake supply loop startup tone drive settle --samples 0 -j 5`. Section i1 is its extracted layout and every other block its schematic netlist. The trim search ran at 27 C and 3.3 V on each case's process. It chose code 1 at ff_hot_low, ff_cold_high, ss_bcs and loads_to_vss_fast_hot, code 13 at ss_hot_low, ff_wcs and loads_to_vss_slow_cold, and code 7 at loads_to_vss_typical.

| Case | startup | trim | wake | sideband | loop, least margin | feedback pole over crossover | drive | settle |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 1.98 us | not judged at 85 C | 68.69 us | 70.94 dB | 72.46 deg | 7.45 | 68.0 uA | 0.08 mV |
| ss_hot_low | 2.21 us | not judged at 85 C | 82.95 us | 67.54 dB | 62.36 deg | 5.57 | 68.0 uA | 0.01 mV |
| ff_cold_high | 2.08 us | not judged at -40 C | 161.72 us | 66.45 dB | 63.43 deg | 6.75 | 33.0 uA | 0.14 mV |
| ss_bcs | 1.98 us | 0.44 % | 102.44 us | 68.93 dB | 72.54 deg | 7.39 | 49.5 uA | 0.07 mV |
| ff_wcs | 2.22 us | 0.25 % | 120.40 us | 67.65 dB | 65.86 deg | 5.05 | 50.0 uA | 0.11 mV |
| loads_to_vss_typical | | | 32336 us, missed, see below | 67.09 dB | | | | |
| loads_to_vss_slow_cold | | | 35000 us, missed | 65.46 dB | | | | |
| loads_to_vss_fast_hot | | | 27388 us, missed | 71.07 dB | | | | |
| limit | at most 100 us | at most 5 % at 27 C | at most 500 us | at least 45 dB | at least 60 deg | at least 5 | at least 30 uA | at most 2 mV |

The least loop margins at ss_hot_low, ff_cold_high and ff_wcs are the reference buffer's: active at ss_hot_low (62.36 deg) and ff_wcs (65.86 deg), in settle mode at ff_cold_high (63.43 deg). Every other loop has at least 69.3 deg at every case. The untrimmed suppression (before_db) lay between 64.99 and 70.98 dB over the eight cases.

The supply bench gave a power-down current of at most 6.85 nA (loads_to_vss_fast_hot) against at most 100 nA, and an active current of 700.9 uA at ss_bcs and 702.5 uA at ff_wcs, the two cases at 3.3 V and 27 C. The active current is stated at typical, so the hot and cold cases (467.9 to 962.9 uA) are not judged.

Every case with the output loads on the system's VDD/2 meets every row. With the loads on VSS three figures miss, and they stand in the pending list:

- the tone bench at loads_to_vss_typical reads 43.12 dB against at least 45 dB, and needs 15.9 ms after release to reach 45 dB in its sliding window, against 2.15 ms for the ideal network;
- the wake bench reads 35 ms (the whole run) at loads_to_vss_slow_cold and 27.4 ms at loads_to_vss_fast_hot;
- the wake bench at loads_to_vss_typical stopped at 161 us in this run, with a time step too small at the VREF node. The fixture has since lost the pin's pad capacitor (design notes, section "Wake run and the operating point"), and the wake and tone benches at that case, run again at commit `db1ef5a`, read 32336 us and 43.12 dB.

The cause is the same for all three. In power-down each load draws current from the VREF pin through the tie switch, the hold switches and the section resistors; at loads_to_vss_fast_hot the held nodes sit near 0.8 V against a pin of 1.8 V, about 20 uA through the 50 kOhm feed. After release the pin recovers with its 5 ms time constant (50 kOhm and 100 nF), and every output follows. The datasheet's pin table returns the loads to the system's VDD/2; a load to VSS needs a stiffer VREF feed or a coupling capacitor.

The trimmed current at 85 C and -40 C is off target by design. The bias is a weak-inversion beta multiplier on rhigh, so its current rises with temperature and lets the op-amp bandwidth follow the filter poles. The trim row is stated at 27 C only.

An earlier run of every bench but supply at every case, on the sources of `eed5d17` with three source units in the reference buffer's second stage, gave the same suppression within 0.11 dB, start-up within 0.1 us, wake within 0.6 us (8 us at loads_to_vss_fast_hot) and the same drive, settle and trim figures. The reference buffer's loops differed: its settle-mode loop read 56.48 deg at ff_cold_high, a miss, and its active loop 81.87 deg at ss_hot_low and 84.09 deg at ff_wcs, where four units give 62.36 and 65.86 deg. The fourth unit and the cause of the lower active margins are in the design notes, section "Reference buffer".

## Margins

The bcs cases sit on code 1, one above the lowest code, and the wcs cases on code 13, two below the highest. Keep this in mind if the bias resistor or the trim units change.

The feedback pole reads 5.05 times the crossover at ff_wcs, the least of all cases, because wcs resistors slow the feedback pole while fast devices raise the crossover. The drive reads 33.0 uA at ff_cold_high, where the cold bias current is lowest. Both hold their limits with little to spare.

## Loop gain with the loads on VSS

The loop bench holds its own chain-end loads on VREF and does not read `loads_to_vss`, so its rows are limited to the first five cases. On the first build (before the reference buffer), a check copy of the loop bench with every chain-end load on VSS gave the following least phase margins, all set by the output section. It has not been repeated.

| Corner | Loads on VREF | Loads on VSS | Limit | Result |
|---|---|---|---|---|
| typical | 73.22 deg | 70.65 deg | at least 60 deg | met |
| slow_cold | 73.57 deg | 69.59 deg | at least 60 deg | met |
| fast_hot | 72.77 deg | 70.82 deg | at least 60 deg | met |

The DC load (15 to 18 uA over the supply range) takes a large share of the second-stage source, which is 50 uA at 5 uA of bias and less when cold. The driver transistor then runs at lower current and the output pole moves down, which costs most at slow_cold.

## Operating point with the loads on VSS

At commit `decad12` the sideband and wake benches stopped at loads_to_vss_typical on the active operating point. Gmin stepping and source stepping failed, and ngspice's transient fallback then failed with "timestep too small". The solver aids were tried only after a fallback that succeeded, so none was tried. Each aid alone reached the active operating point of that deck. A failed fallback is now retried with the aids in turn as well.

## Not run

- The noise and rejection benches at any crossing, and the trim bench at 3.0 V and 3.6 V for ss_bcs and ff_wcs.
- The tone bench at the five crossings of process, temperature and supply, and at loads_to_vss_slow_cold and loads_to_vss_fast_hot.
- The loop bench with the output loads on VSS, on the present build.
- Mismatch samples at any crossing.
