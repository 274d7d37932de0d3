# Gain against LO drive

We stepped the LO from +3 dBm down until the quad stops switching, with the RF input at
-40 dBm, on lm_model with the parameters that the model bench extracted at each corner. The
gate amplitude scales with the LO source, as the balun and lm_loin are linear. The transistor
points come from benches/conv.sp on the extracted core. All were made by `make records`
(model_records lo-drive).

## tt

| LO drive | Gate peak | Model gain | Transistor gain |
|---|---|---|---|
| +3 dBm | 0.386 V | 17.41 dB | 17.60 dB |
| +2 dBm | 0.344 V | 17.21 dB |  |
| +1 dBm | 0.307 V | 17.01 dB |  |
| +0 dBm | 0.273 V | 16.83 dB | 18.01 dB |
| -1 dBm | 0.244 V | 16.66 dB |  |
| -2 dBm | 0.217 V | 16.49 dB |  |
| -3 dBm | 0.194 V | 16.32 dB | 17.81 dB |
| -4 dBm | 0.172 V | 16.13 dB |  |
| -5 dBm | 0.154 V | 15.94 dB |  |
| -6 dBm | 0.137 V | 15.73 dB | 17.26 dB |
| -8 dBm | 0.109 V | 15.20 dB |  |
| -9 dBm | 0.097 V | 14.87 dB | 16.37 dB |
| -10 dBm | 0.086 V | 14.49 dB |  |
| -12 dBm | 0.069 V | 13.56 dB | 14.95 dB |
| -14 dBm | 0.055 V | 12.40 dB |  |
| -16 dBm | 0.043 V | 11.02 dB |  |
| -18 dBm | 0.034 V | 9.45 dB |  |
| -20 dBm | 0.027 V | 7.75 dB |  |
| -22 dBm | 0.022 V | 5.95 dB |  |

## ss_cold

| LO drive | Gate peak | Model gain | Transistor gain |
|---|---|---|---|
| +3 dBm | 0.409 V | 16.67 dB | 16.99 dB |
| +2 dBm | 0.364 V | 16.29 dB |  |
| +1 dBm | 0.325 V | 15.94 dB |  |
| +0 dBm | 0.289 V | 15.60 dB | 16.88 dB |
| -1 dBm | 0.258 V | 15.28 dB |  |
| -2 dBm | 0.230 V | 14.98 dB |  |
| -3 dBm | 0.205 V | 14.68 dB | 17.07 dB |
| -4 dBm | 0.183 V | 14.39 dB |  |
| -5 dBm | 0.163 V | 14.09 dB |  |
| -6 dBm | 0.145 V | 13.79 dB | 16.99 dB |
| -8 dBm | 0.115 V | 13.12 dB |  |
| -9 dBm | 0.103 V | 12.74 dB | 16.30 dB |
| -10 dBm | 0.092 V | 12.31 dB |  |
| -12 dBm | 0.073 V | 11.31 dB | 15.16 dB |
| -14 dBm | 0.058 V | 10.10 dB |  |
| -16 dBm | 0.046 V | 8.69 dB |  |
| -18 dBm | 0.036 V | 7.10 dB |  |
| -20 dBm | 0.029 V | 5.38 dB |  |
| -22 dBm | 0.023 V | 3.57 dB |  |

## ff_hot

| LO drive | Gate peak | Model gain | Transistor gain |
|---|---|---|---|
| +3 dBm | 0.359 V | 17.66 dB | 17.68 dB |
| +2 dBm | 0.320 V | 17.55 dB |  |
| +1 dBm | 0.285 V | 17.44 dB |  |
| +0 dBm | 0.254 V | 17.32 dB | 17.53 dB |
| -1 dBm | 0.226 V | 17.20 dB |  |
| -2 dBm | 0.202 V | 17.05 dB |  |
| -3 dBm | 0.180 V | 16.89 dB | 17.10 dB |
| -4 dBm | 0.160 V | 16.70 dB |  |
| -5 dBm | 0.143 V | 16.47 dB |  |
| -6 dBm | 0.127 V | 16.19 dB | 16.41 dB |
| -8 dBm | 0.101 V | 15.48 dB |  |
| -9 dBm | 0.090 V | 15.04 dB | 15.21 dB |
| -10 dBm | 0.080 V | 14.53 dB |  |
| -12 dBm | 0.064 V | 13.34 dB | 13.38 dB |
| -14 dBm | 0.051 V | 11.93 dB |  |
| -16 dBm | 0.040 V | 10.34 dB |  |
| -18 dBm | 0.032 V | 8.62 dB |  |
| -20 dBm | 0.025 V | 6.80 dB |  |
| -22 dBm | 0.020 V | 4.92 dB |  |

## Drive where the gain falls

| Corner | 1 dB under +3 dBm | 3 dB under +3 dBm |
|---|---|---|
| tt | -2.5 dBm | -10.2 dBm |
| ss_cold | 0.2 dBm | -6.3 dBm |
| ff_hot | -4.1 dBm | -9.7 dBm |

