# Gain against LO drive

We stepped the LO from +3 dBm down until the quad stops switching, with the RF input at
-40 dBm, on lm_model with the parameters that the model bench extracted at each corner. The
gate amplitude scales with the LO source, as the balun and lm_loin are linear. The transistor
points come from benches/conv.sp on the extracted core. All were made by the model bench of the clean-clone CI run of commit 5392c5f and the conv runs of `make records` on the code of commit 09bf773 (conv.sp and the circuit are unchanged since).

## tt

| LO drive | Gate peak | Model gain | Transistor gain |
|---|---|---|---|
| +3 dBm | 0.386 V | 17.41 dB | 17.60 dB |
| +2 dBm | 0.344 V | 17.67 dB |  |
| +1 dBm | 0.307 V | 17.82 dB |  |
| +0 dBm | 0.273 V | 17.88 dB | 18.01 dB |
| -1 dBm | 0.244 V | 17.86 dB |  |
| -2 dBm | 0.217 V | 17.79 dB |  |
| -3 dBm | 0.194 V | 17.66 dB | 17.81 dB |
| -4 dBm | 0.172 V | 17.50 dB |  |
| -5 dBm | 0.154 V | 17.30 dB |  |
| -6 dBm | 0.137 V | 17.09 dB | 17.26 dB |
| -8 dBm | 0.109 V | 16.56 dB |  |
| -9 dBm | 0.097 V | 16.23 dB | 16.37 dB |
| -10 dBm | 0.086 V | 15.85 dB |  |
| -12 dBm | 0.069 V | 14.93 dB | 14.95 dB |
| -14 dBm | 0.055 V | 13.76 dB |  |
| -16 dBm | 0.043 V | 12.38 dB |  |
| -18 dBm | 0.034 V | 10.81 dB |  |
| -20 dBm | 0.027 V | 9.11 dB |  |
| -22 dBm | 0.022 V | 7.31 dB |  |

## ss_cold

| LO drive | Gate peak | Model gain | Transistor gain |
|---|---|---|---|
| +3 dBm | 0.409 V | 16.67 dB | 16.99 dB |
| +2 dBm | 0.364 V | 16.82 dB |  |
| +1 dBm | 0.325 V | 16.90 dB |  |
| +0 dBm | 0.289 V | 16.93 dB | 16.88 dB |
| -1 dBm | 0.258 V | 16.91 dB |  |
| -2 dBm | 0.230 V | 16.85 dB |  |
| -3 dBm | 0.205 V | 16.76 dB | 17.07 dB |
| -4 dBm | 0.183 V | 16.63 dB |  |
| -5 dBm | 0.163 V | 16.47 dB |  |
| -6 dBm | 0.145 V | 16.27 dB | 16.99 dB |
| -8 dBm | 0.115 V | 15.76 dB |  |
| -9 dBm | 0.103 V | 15.43 dB | 16.30 dB |
| -10 dBm | 0.092 V | 15.05 dB |  |
| -12 dBm | 0.073 V | 14.11 dB | 15.16 dB |
| -14 dBm | 0.058 V | 12.94 dB |  |
| -16 dBm | 0.046 V | 11.55 dB |  |
| -18 dBm | 0.036 V | 9.99 dB |  |
| -20 dBm | 0.029 V | 8.28 dB |  |
| -22 dBm | 0.023 V | 6.47 dB |  |

## ff_hot

| LO drive | Gate peak | Model gain | Transistor gain |
|---|---|---|---|
| +3 dBm | 0.359 V | 17.66 dB | 17.68 dB |
| +2 dBm | 0.320 V | 17.69 dB |  |
| +1 dBm | 0.285 V | 17.65 dB |  |
| +0 dBm | 0.254 V | 17.56 dB | 17.53 dB |
| -1 dBm | 0.226 V | 17.43 dB |  |
| -2 dBm | 0.202 V | 17.29 dB |  |
| -3 dBm | 0.180 V | 17.13 dB | 17.10 dB |
| -4 dBm | 0.160 V | 16.93 dB |  |
| -5 dBm | 0.143 V | 16.70 dB |  |
| -6 dBm | 0.127 V | 16.43 dB | 16.41 dB |
| -8 dBm | 0.101 V | 15.72 dB |  |
| -9 dBm | 0.090 V | 15.27 dB | 15.21 dB |
| -10 dBm | 0.080 V | 14.77 dB |  |
| -12 dBm | 0.064 V | 13.57 dB | 13.38 dB |
| -14 dBm | 0.051 V | 12.16 dB |  |
| -16 dBm | 0.040 V | 10.57 dB |  |
| -18 dBm | 0.032 V | 8.85 dB |  |
| -20 dBm | 0.025 V | 7.03 dB |  |
| -22 dBm | 0.020 V | 5.15 dB |  |

## Drive where the gain falls

| Corner | 1 dB under +3 dBm | 3 dB under +3 dBm |
|---|---|---|
| tt | -8.5 dBm | -12.9 dBm |
| ss_cold | -8.3 dBm | -12.7 dBm |
| ff_hot | -5.1 dBm | -10.2 dBm |

