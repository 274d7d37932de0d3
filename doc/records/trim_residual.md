# Trim residual sweep

The untrimmed IF offset of lm_model is swept over two DAC steps in 0.2 mV increments, and lm_trim searches each one with its half unit (review case R4). After done the residual must lie within half a DAC step of the comparator offset.

The table comes from `PYTHONPATH=python python3 -m launchmix.residual_sweep --dir build/work_residual --record doc/records/trim_residual.md` (the recipe of `make trim-residual`), which runs benches/logic/lm_trim_residual_tb.sv on rtl/lm_trim.sv and rtl/lm_model.sv in Icarus, with the model's own parameters (DAC step 4.576 mV, comparator offset 0.000 mV), a 1 ns model step and a 40 MHz clock. Residuals are read 200 ns after done, and a point is within half a step when its residual less the comparator offset is at most 2.288 mV, with 0.01 mV allowed for IF settling.

- 47 of 47 points are within half a step.
- The largest residual less the comparator offset is +2.224 mV, at 6.8 mV untrimmed.

| Untrimmed offset (mV) | Code | Residual (mV) | Less comparator offset (mV) | Search clocks | Within half a step |
|---|---|---|---|---|---|
| 0.0 | 16 | -0.000 | -0.000 | 10 | yes |
| 0.2 | 16 | +0.200 | +0.200 | 10 | yes |
| 0.4 | 16 | +0.400 | +0.400 | 10 | yes |
| 0.6 | 16 | +0.600 | +0.600 | 10 | yes |
| 0.8 | 16 | +0.800 | +0.800 | 10 | yes |
| 1.0 | 16 | +1.000 | +1.000 | 10 | yes |
| 1.2 | 16 | +1.200 | +1.200 | 10 | yes |
| 1.4 | 16 | +1.400 | +1.400 | 10 | yes |
| 1.6 | 16 | +1.600 | +1.600 | 10 | yes |
| 1.8 | 16 | +1.800 | +1.800 | 10 | yes |
| 2.0 | 16 | +2.000 | +2.000 | 10 | yes |
| 2.2 | 16 | +2.200 | +2.200 | 10 | yes |
| 2.4 | 17 | -2.176 | -2.176 | 10 | yes |
| 2.6 | 17 | -1.976 | -1.976 | 10 | yes |
| 2.8 | 17 | -1.776 | -1.776 | 10 | yes |
| 3.0 | 17 | -1.576 | -1.576 | 10 | yes |
| 3.2 | 17 | -1.376 | -1.376 | 10 | yes |
| 3.4 | 17 | -1.176 | -1.176 | 10 | yes |
| 3.6 | 17 | -0.976 | -0.976 | 10 | yes |
| 3.8 | 17 | -0.776 | -0.776 | 10 | yes |
| 4.0 | 17 | -0.576 | -0.576 | 10 | yes |
| 4.2 | 17 | -0.376 | -0.376 | 10 | yes |
| 4.4 | 17 | -0.176 | -0.176 | 10 | yes |
| 4.6 | 17 | +0.024 | +0.024 | 10 | yes |
| 4.8 | 17 | +0.224 | +0.224 | 10 | yes |
| 5.0 | 17 | +0.424 | +0.424 | 10 | yes |
| 5.2 | 17 | +0.624 | +0.624 | 10 | yes |
| 5.4 | 17 | +0.824 | +0.824 | 10 | yes |
| 5.6 | 17 | +1.024 | +1.024 | 10 | yes |
| 5.8 | 17 | +1.224 | +1.224 | 10 | yes |
| 6.0 | 17 | +1.424 | +1.424 | 10 | yes |
| 6.2 | 17 | +1.624 | +1.624 | 10 | yes |
| 6.4 | 17 | +1.824 | +1.824 | 10 | yes |
| 6.6 | 17 | +2.024 | +2.024 | 10 | yes |
| 6.8 | 17 | +2.224 | +2.224 | 10 | yes |
| 7.0 | 18 | -2.152 | -2.152 | 10 | yes |
| 7.2 | 18 | -1.952 | -1.952 | 10 | yes |
| 7.4 | 18 | -1.752 | -1.752 | 10 | yes |
| 7.6 | 18 | -1.552 | -1.552 | 10 | yes |
| 7.8 | 18 | -1.352 | -1.352 | 10 | yes |
| 8.0 | 18 | -1.152 | -1.152 | 10 | yes |
| 8.2 | 18 | -0.952 | -0.952 | 10 | yes |
| 8.4 | 18 | -0.752 | -0.752 | 10 | yes |
| 8.6 | 18 | -0.552 | -0.552 | 10 | yes |
| 8.8 | 18 | -0.352 | -0.352 | 10 | yes |
| 9.0 | 18 | -0.152 | -0.152 | 10 | yes |
| 9.2 | 18 | +0.048 | +0.048 | 10 | yes |
