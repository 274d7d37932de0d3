# Gain against LO drive

We stepped the LO from +3 dBm down until the quad stops switching, with the RF input at
-40 dBm, on lm_model with the parameters that the model bench extracted at each corner. The
gate amplitude scales with the LO source, as the balun and lm_loin are linear. The transistor
points come from benches/conv.sp on the extracted core. All were made by `make records`.

## tt

| LO drive | Gate peak | Model gain | Transistor gain |
|---|---|---|---|
| +3 dBm | 0.386 V | 17.63 dB | 17.78 dB |
| +2 dBm | 0.344 V | 17.84 dB |  |
| +1 dBm | 0.307 V | 17.96 dB |  |
| +0 dBm | 0.273 V | 18.00 dB | 18.11 dB |
| -1 dBm | 0.244 V | 17.98 dB |  |
| -2 dBm | 0.217 V | 17.90 dB |  |
| -3 dBm | 0.194 V | 17.78 dB | 17.90 dB |
| -4 dBm | 0.172 V | 17.62 dB |  |
| -5 dBm | 0.154 V | 17.43 dB |  |
| -6 dBm | 0.137 V | 17.22 dB | 17.34 dB |
| -8 dBm | 0.109 V | 16.70 dB |  |
| -9 dBm | 0.097 V | 16.37 dB | 16.45 dB |
| -10 dBm | 0.086 V | 15.99 dB |  |
| -12 dBm | 0.069 V | 15.06 dB | 15.03 dB |
| -14 dBm | 0.055 V | 13.90 dB |  |
| -16 dBm | 0.043 V | 12.52 dB |  |
| -18 dBm | 0.034 V | 10.95 dB |  |
| -20 dBm | 0.027 V | 9.25 dB |  |
| -22 dBm | 0.022 V | 7.45 dB |  |

## ss_cold

| LO drive | Gate peak | Model gain | Transistor gain |
|---|---|---|---|
| +3 dBm | 0.409 V | 17.27 dB | 17.30 dB |
| +2 dBm | 0.364 V | 17.34 dB |  |
| +1 dBm | 0.325 V | 17.36 dB |  |
| +0 dBm | 0.289 V | 17.33 dB | 17.11 dB |
| -1 dBm | 0.258 V | 17.27 dB |  |
| -2 dBm | 0.230 V | 17.17 dB |  |
| -3 dBm | 0.205 V | 17.04 dB | 17.18 dB |
| -4 dBm | 0.183 V | 16.89 dB |  |
| -5 dBm | 0.163 V | 16.70 dB |  |
| -6 dBm | 0.145 V | 16.49 dB | 17.05 dB |
| -8 dBm | 0.115 V | 15.95 dB |  |
| -9 dBm | 0.103 V | 15.61 dB | 16.35 dB |
| -10 dBm | 0.092 V | 15.22 dB |  |
| -12 dBm | 0.073 V | 14.27 dB | 15.20 dB |
| -14 dBm | 0.058 V | 13.10 dB |  |
| -16 dBm | 0.046 V | 11.71 dB |  |
| -18 dBm | 0.036 V | 10.14 dB |  |
| -20 dBm | 0.029 V | 8.43 dB |  |
| -22 dBm | 0.023 V | 6.62 dB |  |

## ff_hot

| LO drive | Gate peak | Model gain | Transistor gain |
|---|---|---|---|
| +3 dBm | 0.359 V | 17.86 dB | 17.85 dB |
| +2 dBm | 0.320 V | 17.83 dB |  |
| +1 dBm | 0.285 V | 17.77 dB |  |
| +0 dBm | 0.254 V | 17.70 dB | 17.66 dB |
| -1 dBm | 0.226 V | 17.61 dB |  |
| -2 dBm | 0.202 V | 17.49 dB |  |
| -3 dBm | 0.180 V | 17.34 dB | 17.20 dB |
| -4 dBm | 0.160 V | 17.16 dB |  |
| -5 dBm | 0.143 V | 16.94 dB |  |
| -6 dBm | 0.127 V | 16.67 dB | 16.50 dB |
| -8 dBm | 0.101 V | 15.95 dB |  |
| -9 dBm | 0.090 V | 15.51 dB | 15.29 dB |
| -10 dBm | 0.080 V | 15.00 dB |  |
| -12 dBm | 0.064 V | 13.80 dB | 13.45 dB |
| -14 dBm | 0.051 V | 12.38 dB |  |
| -16 dBm | 0.040 V | 10.78 dB |  |
| -18 dBm | 0.032 V | 9.05 dB |  |
| -20 dBm | 0.025 V | 7.24 dB |  |
| -22 dBm | 0.020 V | 5.35 dB |  |

## Drive where the gain falls

| Corner | 1 dB under +3 dBm | 3 dB under +3 dBm |
|---|---|---|
| tt | -8.2 dBm | -12.7 dBm |
| ss_cold | -6.8 dBm | -12.0 dBm |
| ff_hot | -5.3 dBm | -10.2 dBm |

