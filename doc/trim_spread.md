<!-- Written by phoq/spread.py. Do not edit: rerun `make trim-spread` to renew it. -->
# Trim spread of the bias

The trim routine searches the code at 27 C and 3.3 V on the bias block alone and keeps that code at every supply. This record runs the routine on fixed-seed mismatch samples of the bias at both process extremes, and reads the trimmed sense current at 3.0, 3.3 and 3.6 V against its 5.0 uA target. The trim row of the specification allows an error of at most 5%.

Every figure below comes from one run at commit `a239b5d`, with a clean tree. The bias is its schematic netlist, with the gate line load of `benches/bias_line.spice`, at 27 C. The run took 25.8 minutes of wall time.

## Running

`make trim-spread` runs `python3 -m phoq.spread run`. This record was made by `python3 -m phoq.spread run --samples 500 -j 2 --folder build/trim_spread`, which runs

```
signoff sim long/trim.toml spread --corner fast,slow --samples 500 -j 2 --out build/trim_spread
```

and then writes this file from the run folders. The configuration `long/trim.toml` lies outside `signoff/`, so CI does not run it. Each sample is one call of the spread bench: a trim search over the 16 codes in one transient, then one transient with the chosen code at each supply. The run at 3.3 V must read the searched current within 0.2%, which shows that both drew the same devices.

| Corner | Process | Samples | Seeds |
|---|---|---|---|
| fast | ff, bcs resistors and capacitors, 27 C | 500 | 1 to 500 |
| slow | ss, wcs resistors and capacitors, 27 C | 500 | 1 to 500 |

## Trimmed error

| Corner | Worst at 3.0 V | Worst at 3.3 V | Worst at 3.6 V | Samples over 5% |
|---|---|---|---|---|
| fast | 3.05% (sample 65) | 2.98% (sample 65) | 2.99% (sample 273) | 0 of 500 |
| slow | 1.83% (sample 316) | 1.79% (sample 435) | 1.87% (sample 435) | 0 of 500 |

No sample misses 5% at any supply.

## Untrimmed spread

With 16 fixed units and the target at code 7, the trim brings untrimmed currents of 0.705 to 1.509 times the target within 5%. The untrimmed current below is the searched one at code 7 and 3.3 V, over the target. The room below the top is the distance from the highest sample to the top of that range, and the room above the bottom the distance from the lowest sample to its bottom.

| Corner | Least | Most | Spread (1 sigma) | Room below the top | Room above the bottom | Codes chosen |
|---|---|---|---|---|---|---|
| fast | 1.2582 | 1.4295 | 2.22% | 5.6% | 78.5% | 0 to 2 |
| slow | 0.7371 | 0.8519 | 2.49% | 77.2% | 4.6% | 11 to 15 |
