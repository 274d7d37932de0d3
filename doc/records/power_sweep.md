# Power sweep

We swept the RF input from -40 to -10 dBm at 2.45 GHz with the LO at +3 dBm and read the
conversion gain at 5 MHz IF. The model rows come from lm_model with the parameters that the
model bench extracted at each corner; the transistor rows come from benches/conv.sp on the
extracted core at the same corner. Both were made by the model bench of the clean-clone CI run of commit 5392c5f and the conv runs of `make records` on the code of commit 09bf773 (conv.sp and the circuit are unchanged since).

## tt

| RF input | Model gain | Transistor gain | Model minus transistors |
|---|---|---|---|
| -40 dBm | 17.41 dB | 17.60 dB | -0.19 dB |
| -35 dBm | 17.41 dB | not run | |
| -30 dBm | 17.41 dB | 17.59 dB | -0.19 dB |
| -25 dBm | 17.41 dB | 17.59 dB | -0.18 dB |
| -20 dBm | 17.40 dB | 17.56 dB | -0.16 dB |
| -15 dBm | 15.82 dB | 16.01 dB | -0.19 dB |
| -10 dBm | 12.99 dB | 12.81 dB | +0.18 dB |

## ss_cold

| RF input | Model gain | Transistor gain | Model minus transistors |
|---|---|---|---|
| -40 dBm | 16.67 dB | 16.99 dB | -0.32 dB |
| -35 dBm | 16.68 dB | not run | |
| -30 dBm | 16.68 dB | 17.00 dB | -0.32 dB |
| -25 dBm | 16.68 dB | 17.02 dB | -0.34 dB |
| -20 dBm | 16.02 dB | 17.00 dB | -0.98 dB |
| -15 dBm | 13.66 dB | 13.98 dB | -0.31 dB |
| -10 dBm | 11.05 dB | 10.40 dB | +0.64 dB |

## ff_hot

| RF input | Model gain | Transistor gain | Model minus transistors |
|---|---|---|---|
| -40 dBm | 17.66 dB | 17.68 dB | -0.02 dB |
| -35 dBm | 17.66 dB | not run | |
| -30 dBm | 17.66 dB | 17.67 dB | -0.00 dB |
| -25 dBm | 17.66 dB | 17.63 dB | +0.03 dB |
| -20 dBm | 17.41 dB | 17.32 dB | +0.09 dB |
| -15 dBm | 14.97 dB | 14.99 dB | -0.02 dB |
| -10 dBm | 12.21 dB | 12.26 dB | -0.04 dB |

## Input 1 dB compression

| Corner | Model | Transistors | Fitted quad side current | Output headroom to vdda |
|---|---|---|---|---|
| tt | -16.1 dBm | -16.9 dBm | 0.34 mA | 0.117 V |
| ss_cold | -19.1 dBm | -18.3 dBm | 0.20 mA | 0.333 V |
| ff_hot | -18.0 dBm | -18.6 dBm | 0.31 mA | 0.070 V |

The model's P1dB minus the transistors' is -0.7 to +0.8 dB over the corners.

The transistor P1dB is interpolated between the conv points above. The model bench fits the
quad side current so that lm_model loses as much gain from -40 to -15 dBm as conv does at
the same corner, so the -15 dBm row agrees by construction and the other rows are a check.

