<!-- Written by phoq/long.py. Do not edit: rerun `make long` to renew it. -->
# Long runs on the model

The Verilog-A model of PHOQ treats each all-pass section as its fitted pole and high-frequency gain on an op-amp of finite DC gain and gain-bandwidth, and the input buffer as a follower on the same op-amp. Its parameters come from the section fits of the model bench (see the design notes, section "Model"), which fit every section alone on transistors at the trimmed code. Two records are too long for CI and are run on that model by `make long`: long-tone spectra at 300 Hz, 1 kHz and 3 kHz, and a Monte Carlo yield of the worst in-band suppression with the section spreads of a transistor mismatch run.

Every figure below comes from one run of the two commands of `make long` at commit `8f2d723`, at the typical corner (tt, 3.3 V, 27 C). Section i1 is its extracted layout and every other block is its schematic netlist, as in the sign-off benches.

## Running

You need what the sign-off needs, plus the compiled model and the drawn section (`make model gds`). `make long` then runs:

```
signoff sim long/long.toml sections --corner typical --samples 60 -j 4 --out build/long/sections
python3 -m phoq.long --sections build/long/sections --folder build/long/model
```

The first command runs the sections bench of `long/long.toml` at typical, once on nominal devices and once on each of 60 mismatch samples, 4 at a time. Each run searches its own trim code and prints the op-amp figures and every section's fitted pole and gain. The second command reads those run folders, runs the model in ngspice with the compiled OSDI, at most 4 ngspice processes at a time, and writes this file. The configuration lies outside `signoff/`, so CI does not run it. The run recorded here read `build/long/sections` and ran the model in `build/long/model`.

| Step | Wall time |
|---|---|
| sections bench, nominal | 1.7 min |
| sections bench, one mismatch sample | 1.3 to 2.1 min |
| tone spectra, three tones side by side | 0.4 min |
| mismatch samples on the model | 0.1 s |
| Monte Carlo yield, 10000 samples | 0.3 min |
| second command in all | 0.7 min |

The times of the sections bench are read from the file times of its run folders.

## Model at typical

The nominal run of the sections bench chose trim code 7. Its op-amp reads 77.08 dB of DC gain and 2.1141 MHz of gain-bandwidth, and the reference buffer's output 12.840 ohm in series with 377.4 uH. Over 300 Hz to 3 kHz at 50 points a decade the model cascade with these parameters reads 68.08 dB of worst suppression, at 2.61 kHz.

| Section | Pole | Gain | Pole spread (1 sigma) | Gain spread (1 sigma) | Mean of the samples against nominal, pole | Same, gain |
|---|---|---|---|---|---|---|
| i1 | 125.694 Hz | 1.001078 | 0.1087% | 593 ppm | -0.3005% | -125 ppm |
| i2 | 431.525 Hz | 1.001067 | 0.1525% | 688 ppm | -0.2792% | +43 ppm |
| i3 | 1232.594 Hz | 1.001024 | 0.1294% | 701 ppm | -0.2368% | -2 ppm |
| i4 | 3668.392 Hz | 1.000941 | 0.1092% | 625 ppm | -0.2157% | +33 ppm |
| i5 | 23640.650 Hz | 1.012571 | 0.1350% | 881 ppm | -0.1498% | -165 ppm |
| q1 | 38.489 Hz | 1.001064 | 0.0987% | 767 ppm | -0.2886% | -110 ppm |
| q2 | 246.060 Hz | 1.001070 | 0.1311% | 801 ppm | -0.2909% | -91 ppm |
| q3 | 732.119 Hz | 1.001058 | 0.1564% | 704 ppm | -0.2751% | +39 ppm |
| q4 | 2091.318 Hz | 1.000946 | 0.1216% | 629 ppm | -0.2396% | -119 ppm |
| q5 | 7181.961 Hz | 1.000489 | 0.1570% | 596 ppm | -0.1863% | -23 ppm |

The spreads are the sample standard deviations over the 60 mismatch samples of the same run, seeds 1 to 60 (trim codes 6, 7, 8, 9). The pole spread is relative to the mean pole of the samples. The mean poles of the samples lie -0.30% to -0.15% from the nominal fit, a common shift that only slides the band, and the draws below are centred on the nominal fit.

## Long-tone spectra

A sine of 200 mV peak drives the model cascade through 10 kOhm, with the outputs loaded by 5 pF and 100 kOhm (`benches/model_tone.sp`). The transient runs with a maximum step of 1 us and keeps the outputs from 99 ms. The record is 1 s from 100 ms, which is more than 20 time constants of the slowest pole. Each output is interpolated linearly onto a uniform grid of 1 MHz, and every step of the record is checked to be no longer than the maximum step.

The spectrum is the FFT of I + jQ under a periodic four-term Blackman-Harris window (coefficients 0.35875, 0.48829, 0.14128, 0.01168), with 1 Hz bins, and every tone lies exactly on a bin. With I leading Q by 90 degrees the tone appears at the positive frequency, the wanted sideband, and the imbalance puts its image at the negative one. The suppression is the wanted bin over the image bin, so a correct pair reads high and a swapped pair reads negative. The largest other bin is taken outside 4 bins of DC and of either sideband, against the wanted bin, and shows the floor of the method. The AC column is the same cascade's AC at the tone frequency, through the suppression formula of the specification.

| Tone | I | Q | Suppression, spectrum | Suppression, AC | Largest other bin | Limit | Result | ngspice time |
|---|---|---|---|---|---|---|---|---|
| 300.0 Hz | 199.959 mV | 200.064 mV | 70.73 dB | 70.73 dB | -200.0 dB at 12 Hz | at least 45 dB | met | 17 s |
| 1.00 kHz | 200.180 mV | 200.277 mV | 69.62 dB | 69.62 dB | -200.0 dB at 1288 Hz | at least 45 dB | met | 17 s |
| 3.00 kHz | 200.395 mV | 200.447 mV | 69.33 dB | 69.33 dB | -193.0 dB at 3288 Hz | at least 45 dB | met | 17 s |

The largest time step in any record was 1.0000004 us, and each record held at least 1000001 time points.

## Monte Carlo yield

Each of 10000 samples draws every section's pole and gain from a normal distribution around the nominal fit, with that section's spread from the table above. Each of the 40 parameters is drawn alone. Over the mismatch samples the mean size of the correlation between two of them is 0.101, against 0.104 that 60 samples of independent parameters give by chance, so no correlation is drawn. The op-amp DC gain and gain-bandwidth and the reference buffer's output impedance stay at the nominal fit. The generator is NumPy's default_rng with seed 1. Each sample's cascade runs in ngspice AC from 300 Hz to 3 kHz at 50 points a decade, band edges included, 500 copies of the cascade to a deck (`benches/model_yield.sp`), and its worst in-band suppression is taken by the suppression routine of the sideband bench. The yield is the share of samples at or above 45 dB.

| Figure | Value |
|---|---|
| yield, at least 45 dB | 99.98% (9998 of 10000) |
| 95% interval of the yield (Wilson) | 99.93% to 99.99% |
| 0.1% point | 46.17 dB |
| 1% point | 47.92 dB |
| 10% point | 51.10 dB |
| 50% point | 55.69 dB |
| worst | 43.33 dB (sample 2769, at 865.2 Hz) |
| best | 71.85 dB |

As a check of the drawing, each mismatch sample's own fit (its own op-amp figures, reference impedance, poles and gains) was also run on the model. The nominal cascade ran in the same deck and agreed with the cascade alone within 0.01 dB.

| Figure | Mismatch samples, own fit | Drawn samples |
|---|---|---|
| samples | 60 | 10000 |
| worst | 49.19 dB (seed 33) | 43.33 dB |
| 10% point | 50.93 dB | 51.10 dB |
| median | 56.89 dB | 55.69 dB |
| best | 67.89 dB | 71.85 dB |
| at least 45 dB | 60 of 60 | 9998 of 10000 |

Every suppression of the drawn samples is in `build/long/model/yield.csv` after a run.

## Failures and limits

- No step failed.
- 2 of 10000 drawn samples read under 45 dB.
- Only the typical corner was run. The spreads come from mismatch at typical, and no sample was drawn at slow_cold or fast_hot.
- A spread estimated from 60 samples is uncertain by about 9% (one sigma), which moves the low quantiles of the yield more than its median.
- The model is linear, so the spectra show no distortion and the noise of the circuit is not in them.
