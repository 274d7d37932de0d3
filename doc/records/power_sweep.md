# Power sweep

We swept the RF input from -40 to -10 dBm at 2.45 GHz with the LO at +3 dBm and read the
conversion gain at 5 MHz IF. The model rows come from lm_model with the parameters that the
model bench extracted at each corner; the transistor rows come from benches/conv.sp on the
extracted core at the same corner. Both were made by `make records`.

## tt

| RF input | Model gain | Transistor gain | Model minus transistors |
|---|---|---|---|
| -40 dBm | 17.63 dB | 17.78 dB | -0.15 dB |
| -35 dBm | 17.63 dB | not run | |
| -30 dBm | 17.63 dB | 17.79 dB | -0.16 dB |
| -25 dBm | 17.63 dB | 17.80 dB | -0.17 dB |
| -20 dBm | 17.63 dB | 17.80 dB | -0.17 dB |
| -15 dBm | 16.97 dB | 17.43 dB | -0.47 dB |
| -10 dBm | 15.26 dB | 15.71 dB | -0.46 dB |

## ss_cold

| RF input | Model gain | Transistor gain | Model minus transistors |
|---|---|---|---|
| -40 dBm | 17.27 dB | 17.30 dB | -0.03 dB |
| -35 dBm | 17.27 dB | not run | |
| -30 dBm | 17.27 dB | 17.31 dB | -0.04 dB |
| -25 dBm | 17.27 dB | 17.33 dB | -0.05 dB |
| -20 dBm | 17.27 dB | 17.40 dB | -0.12 dB |
| -15 dBm | 16.23 dB | 16.26 dB | -0.02 dB |
| -10 dBm | 14.12 dB | 14.59 dB | -0.47 dB |

## ff_hot

| RF input | Model gain | Transistor gain | Model minus transistors |
|---|---|---|---|
| -40 dBm | 17.86 dB | 17.85 dB | +0.01 dB |
| -35 dBm | 17.86 dB | not run | |
| -30 dBm | 17.86 dB | 17.85 dB | +0.01 dB |
| -25 dBm | 17.86 dB | 17.84 dB | +0.03 dB |
| -20 dBm | 17.67 dB | 17.74 dB | -0.07 dB |
| -15 dBm | 16.04 dB | 16.32 dB | -0.28 dB |
| -10 dBm | 14.52 dB | 14.65 dB | -0.13 dB |

## Input 1 dB compression

| Corner | Model | Transistors | Fitted quad side current | Output headroom to vdda |
|---|---|---|---|---|
| tt | -14.0 dBm | -13.1 dBm | 7.16 mA | 0.129 V |
| ss_cold | -15.1 dBm | -15.2 dBm | 0.63 mA | 0.356 V |
| ff_hot | -17.4 dBm | -16.9 dBm | 7.00 mA | 0.076 V |

The model's P1dB minus the transistors' is -0.9 to +0.1 dB over the corners.

The transistor P1dB is interpolated between the conv points above. The model bench fits the
quad side current so that lm_model loses as much gain from -40 to -15 dBm as conv does at
the same corner, so the -15 dBm row agrees by construction and the other rows are a check,
unless the fit keeps the side current fitted to the front run, below which alone it searches.
There lm_model already loses more gain at -15 dBm than conv does, and that row shows the
difference.

