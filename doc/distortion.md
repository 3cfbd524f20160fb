<!-- Written by phoq/distortion.py. Do not edit: rerun `make distortion` to renew it. -->
# Distortion and input level

The whole macro runs on transistors with section i1 as its extraction, from the active operating point at the trimmed code, with the tone through its 10 kOhm from time zero. The harmonics up to the 5th are single-bin DFTs over 10 whole periods from 75 ms, at a maximum step of 1 us. The window starts late because the tone comes on at time zero and section q1, whose pole is 24 Hz (6.6 ms) at slow_cold, settles from it slowly: from 15 ms that transient read as Q's distortion. The input column is the same measure on the IN pin, which carries the ideal source's sine, so it gives the floor of the method.

These figures come from `make distortion` at commit `8f2d723`:

```
signoff sim long/distortion.toml distortion --corner typical,slow_cold -j 2 --out build/distortion
python3 -m phoq.distortion report build/distortion
```

## typical, code 7

| Tone | Peak at IN | THD of I | THD of Q | Worst H2 | Worst H3 | THD of IN | Output | Suppression at the tone |
|---|---|---|---|---|---|---|---|---|
| 300 Hz | 200 mV | -104.4 dB | -104.2 dB | -104.4 dB | -116.9 dB | -149.8 dB | 200.1 mV | 72.7 dB |
| 1000 Hz | 50 mV | -110.0 dB | -102.2 dB | -110.2 dB | -105.2 dB | -127.7 dB | 50.1 mV | 70.3 dB |
| 1000 Hz | 100 mV | -107.9 dB | -104.0 dB | -104.4 dB | -121.4 dB | -133.6 dB | 100.1 mV | 70.4 dB |
| 1000 Hz | 200 mV | -101.7 dB | -101.2 dB | -101.5 dB | -112.7 dB | -136.8 dB | 200.2 mV | 70.4 dB |
| 1000 Hz | 300 mV | -97.9 dB | -97.5 dB | -98.1 dB | -106.1 dB | -132.1 dB | 300.3 mV | 70.4 dB |
| 1000 Hz | 400 mV | -94.9 dB | -94.0 dB | -95.1 dB | -100.3 dB | -125.4 dB | 400.5 mV | 70.5 dB |
| 1000 Hz | 500 mV | -92.2 dB | -91.1 dB | -92.9 dB | -95.8 dB | -122.3 dB | 500.6 mV | 70.5 dB |

## slow_cold, code 13

| Tone | Peak at IN | THD of I | THD of Q | Worst H2 | Worst H3 | THD of IN | Output | Suppression at the tone |
|---|---|---|---|---|---|---|---|---|
| 300 Hz | 200 mV | -106.1 dB | -104.1 dB | -104.3 dB | -120.4 dB | -135.2 dB | 200.2 mV | 73.2 dB |
| 1000 Hz | 50 mV | -104.7 dB | -103.0 dB | -105.0 dB | -120.5 dB | -128.5 dB | 50.1 mV | 73.8 dB |
| 1000 Hz | 100 mV | -108.4 dB | -109.9 dB | -108.6 dB | -117.9 dB | -132.1 dB | 100.1 mV | 73.9 dB |
| 1000 Hz | 200 mV | -103.1 dB | -103.9 dB | -103.2 dB | -114.0 dB | -124.8 dB | 200.3 mV | 74.0 dB |
| 1000 Hz | 300 mV | -99.1 dB | -100.2 dB | -99.5 dB | -106.1 dB | -121.3 dB | 300.4 mV | 74.0 dB |
| 1000 Hz | 400 mV | -95.8 dB | -96.8 dB | -96.8 dB | -100.5 dB | -120.2 dB | 400.6 mV | 74.1 dB |
| 1000 Hz | 500 mV | -92.5 dB | -93.3 dB | -94.2 dB | -95.9 dB | -119.9 dB | 500.7 mV | 74.2 dB |
