<!-- Written by phoq/long.py. Do not edit: rerun `make long` to renew it. -->
# Long runs on the model

The Verilog-A model of PHOQ treats each all-pass section as its fitted pole and high-frequency gain on an op-amp of finite DC gain and gain-bandwidth, and the input buffer as a follower on the same op-amp. Its parameters come from the section fits of the model bench (see the design notes, section "Model"), which fit every section alone on transistors at the trimmed code. Two records are too long for CI and are run on that model by `make long`: long-tone spectra at 300 Hz, 1 kHz and 3 kHz, and a Monte Carlo yield of the worst in-band suppression with the section spreads of a transistor mismatch run.

Every figure below comes from one run of the two commands of `make long` at commit `c3a82a6`, at the typical corner (tt, 3.3 V, 27 C). Section i1 is its extracted layout and every other block is its schematic netlist, as in the sign-off benches.

## Running

You need what the sign-off needs, plus the compiled model and the drawn section (`make model gds`). `make long` then runs:

```
signoff sim long/long.toml sections --corner typical --samples 60 -j 4 --out build/long/sections
python3 -m phoq.long --sections build/long/sections --folder build/long/model
```

The first command runs the sections bench of `long/long.toml` at typical, once on nominal devices and once on each of 60 mismatch samples, 4 at a time. Each run searches its own trim code and prints the op-amp figures and every section's fitted pole and gain. The second command reads those run folders, runs the model in ngspice with the compiled OSDI, at most 4 ngspice processes at a time, and writes this file. The configuration lies outside `signoff/`, so CI does not run it. The run recorded here read `build/long/sections` and ran the model in `build/long/model`.

| Step | Wall time |
|---|---|
| sections bench, nominal | 1.6 min |
| sections bench, one mismatch sample | 0.9 to 1.7 min |
| tone spectra, three tones side by side | 2.4 min |
| mismatch samples on the model | 0.2 s |
| Monte Carlo yield, 10000 samples | 1.0 min |
| second command in all | 3.4 min |

The times of the sections bench are read from the file times of its run folders.

## Model at typical

The nominal run of the sections bench chose trim code 6. Its op-amp reads 77.09 dB of DC gain and 2.1171 MHz of gain-bandwidth. Over 300 Hz to 3 kHz at 50 points a decade the model cascade with these parameters reads 68.36 dB of worst suppression, at 2.61 kHz.

| Section | Pole | Gain | Pole spread (1 sigma) | Gain spread (1 sigma) | Mean of the samples against nominal, pole | Same, gain |
|---|---|---|---|---|---|---|
| i1 | 125.694 Hz | 1.001078 | 0.0984% | 647 ppm | -0.2992% | -16 ppm |
| i2 | 431.525 Hz | 1.001067 | 0.1334% | 648 ppm | -0.2695% | -133 ppm |
| i3 | 1232.594 Hz | 1.001024 | 0.1325% | 703 ppm | -0.2609% | -7 ppm |
| i4 | 3668.389 Hz | 1.000941 | 0.1317% | 640 ppm | -0.2572% | +156 ppm |
| i5 | 23640.402 Hz | 1.012553 | 0.1299% | 837 ppm | -0.1481% | -15 ppm |
| q1 | 38.489 Hz | 1.001064 | 0.0906% | 688 ppm | -0.3025% | +66 ppm |
| q2 | 246.060 Hz | 1.001070 | 0.1636% | 635 ppm | -0.3071% | -13 ppm |
| q3 | 732.119 Hz | 1.001058 | 0.1511% | 733 ppm | -0.2873% | +15 ppm |
| q4 | 2091.318 Hz | 1.000946 | 0.1421% | 723 ppm | -0.2189% | -58 ppm |
| q5 | 7181.954 Hz | 1.000488 | 0.1278% | 665 ppm | -0.1882% | -112 ppm |

The spreads are the sample standard deviations over the 60 mismatch samples of the same run, seeds 1 to 60 (trim codes 5, 6, 7, 8). The pole spread is relative to the mean pole of the samples. The mean poles of the samples lie -0.31% to -0.15% from the nominal fit, a common shift that only slides the band, and the draws below are centred on the nominal fit.

## Long-tone spectra

A sine of 200 mV peak drives the model cascade through 10 kOhm, with the outputs loaded by 5 pF and 100 kOhm (`benches/model_tone.sp`). The transient runs with a maximum step of 1 us and keeps the outputs from 99 ms. The record is 1 s from 100 ms, which is more than 20 time constants of the slowest pole. Each output is interpolated linearly onto a uniform grid of 1 MHz, and every step of the record is checked to be no longer than the maximum step.

The spectrum is the FFT of I + jQ under a periodic four-term Blackman-Harris window (coefficients 0.35875, 0.48829, 0.14128, 0.01168), with 1 Hz bins, and every tone lies exactly on a bin. With I leading Q by 90 degrees the tone appears at the positive frequency, the wanted sideband, and the imbalance puts its image at the negative one. The suppression is the wanted bin over the image bin, so a correct pair reads high and a swapped pair reads negative. The largest other bin is taken outside 4 bins of DC and of either sideband, against the wanted bin, and shows the floor of the method. The AC column is the same cascade's AC at the tone frequency, through the suppression formula of the specification.

| Tone | I | Q | Suppression, spectrum | Suppression, AC | Largest other bin | Limit | Result | ngspice time |
|---|---|---|---|---|---|---|---|---|
| 300.0 Hz | 199.958 mV | 200.064 mV | 70.69 dB | 70.69 dB | -136.4 dB at 295 Hz | at least 45 dB | met | 143 s |
| 1.00 kHz | 200.181 mV | 200.280 mV | 69.65 dB | 69.65 dB | -127.4 dB at 995 Hz | at least 45 dB | met | 75 s |
| 3.00 kHz | 200.396 mV | 200.447 mV | 69.72 dB | 69.70 dB | -111.2 dB at 9000 Hz | at least 45 dB | met | 48 s |

The largest time step in any record was 1.0000003 us, and each record held at least 1071531 time points.

## Monte Carlo yield

Each of 10000 samples draws every section's pole and gain from a normal distribution around the nominal fit, with that section's spread from the table above. Each of the 40 parameters is drawn alone. Over the mismatch samples the mean size of the correlation between two of them is 0.102, against 0.104 that 60 samples of independent parameters give by chance, so no correlation is drawn. The op-amp DC gain and gain-bandwidth stay at the nominal fit. The generator is NumPy's default_rng with seed 1. Each sample's cascade runs in ngspice AC from 300 Hz to 3 kHz at 50 points a decade, band edges included, 500 copies of the cascade to a deck (`benches/model_yield.sp`), and its worst in-band suppression is taken by the suppression routine of the sideband bench. The yield is the share of samples at or above 45 dB.

| Figure | Value |
|---|---|
| yield, at least 45 dB | 99.94% (9994 of 10000) |
| 95% interval of the yield (Wilson) | 99.87% to 99.97% |
| 0.1% point | 45.98 dB |
| 1% point | 47.89 dB |
| 10% point | 50.93 dB |
| 50% point | 55.62 dB |
| worst | 43.34 dB (sample 2769, at 865.2 Hz) |
| best | 73.82 dB |

As a check of the drawing, each mismatch sample's own fit (its own op-amp figures, poles and gains) was also run on the model. The nominal cascade ran in the same deck and agreed with the cascade alone within 0.01 dB.

| Figure | Mismatch samples, own fit | Drawn samples |
|---|---|---|
| samples | 60 | 10000 |
| worst | 49.38 dB (seed 58) | 43.34 dB |
| 10% point | 51.89 dB | 50.93 dB |
| median | 56.03 dB | 55.62 dB |
| best | 64.77 dB | 73.82 dB |
| at least 45 dB | 60 of 60 | 9994 of 10000 |

Every suppression of the drawn samples is in `build/long/model/yield.csv` after a run.

## Failures and limits

- No step failed.
- 6 of 10000 drawn samples read under 45 dB.
- Only the typical corner was run. The spreads come from mismatch at typical, and no sample was drawn at slow_cold or fast_hot.
- A spread estimated from 60 samples is uncertain by about 9% (one sigma), which moves the low quantiles of the yield more than its median.
- The model is linear, so the spectra show no distortion and the noise of the circuit is not in them.
