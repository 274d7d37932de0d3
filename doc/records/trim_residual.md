# Trim residual sweep

The untrimmed IF offset of lm_model is swept over two DAC steps in 0.2 mV increments, and lm_trim searches each one with its half unit (review case R4). After done the residual must lie within half a DAC step of the comparator offset.

The table comes from `PYTHONPATH=python python3 -m launchmix.residual_sweep --dir build/work_residual --record doc/records/trim_residual.md` (the recipe of `make trim-residual`), which runs benches/logic/lm_trim_residual_tb.sv on rtl/lm_trim.sv and rtl/lm_model.sv in Icarus, with the model's own parameters (DAC step 5.000 mV, comparator offset 0.000 mV), a 1 ns model step and a 40 MHz clock. Residuals are read 200 ns after done, and a point is within half a step when its residual less the comparator offset is at most 2.500 mV, with 0.01 mV allowed for IF settling.

- 51 of 51 points are within half a step.
- The largest residual less the comparator offset is -2.401 mV, at 2.6 mV untrimmed.

| Untrimmed offset (mV) | Code | Residual (mV) | Less comparator offset (mV) | Search clocks | Within half a step |
|---|---|---|---|---|---|
| 0.0 | 16 | -0.001 | -0.001 | 10 | yes |
| 0.2 | 16 | +0.199 | +0.199 | 10 | yes |
| 0.4 | 16 | +0.399 | +0.399 | 10 | yes |
| 0.6 | 16 | +0.599 | +0.599 | 10 | yes |
| 0.8 | 16 | +0.799 | +0.799 | 10 | yes |
| 1.0 | 16 | +0.999 | +0.999 | 10 | yes |
| 1.2 | 16 | +1.199 | +1.199 | 10 | yes |
| 1.4 | 16 | +1.399 | +1.399 | 10 | yes |
| 1.6 | 16 | +1.599 | +1.599 | 10 | yes |
| 1.8 | 16 | +1.799 | +1.799 | 10 | yes |
| 2.0 | 16 | +1.999 | +1.999 | 10 | yes |
| 2.2 | 16 | +2.199 | +2.199 | 10 | yes |
| 2.4 | 16 | +2.399 | +2.399 | 10 | yes |
| 2.6 | 17 | -2.401 | -2.401 | 10 | yes |
| 2.8 | 17 | -2.201 | -2.201 | 10 | yes |
| 3.0 | 17 | -2.001 | -2.001 | 10 | yes |
| 3.2 | 17 | -1.801 | -1.801 | 10 | yes |
| 3.4 | 17 | -1.601 | -1.601 | 10 | yes |
| 3.6 | 17 | -1.401 | -1.401 | 10 | yes |
| 3.8 | 17 | -1.201 | -1.201 | 10 | yes |
| 4.0 | 17 | -1.001 | -1.001 | 10 | yes |
| 4.2 | 17 | -0.801 | -0.801 | 10 | yes |
| 4.4 | 17 | -0.601 | -0.601 | 10 | yes |
| 4.6 | 17 | -0.401 | -0.401 | 10 | yes |
| 4.8 | 17 | -0.201 | -0.201 | 10 | yes |
| 5.0 | 17 | -0.001 | -0.001 | 10 | yes |
| 5.2 | 17 | +0.199 | +0.199 | 10 | yes |
| 5.4 | 17 | +0.399 | +0.399 | 10 | yes |
| 5.6 | 17 | +0.599 | +0.599 | 10 | yes |
| 5.8 | 17 | +0.799 | +0.799 | 10 | yes |
| 6.0 | 17 | +0.999 | +0.999 | 10 | yes |
| 6.2 | 17 | +1.199 | +1.199 | 10 | yes |
| 6.4 | 17 | +1.399 | +1.399 | 10 | yes |
| 6.6 | 17 | +1.599 | +1.599 | 10 | yes |
| 6.8 | 17 | +1.799 | +1.799 | 10 | yes |
| 7.0 | 17 | +1.999 | +1.999 | 10 | yes |
| 7.2 | 17 | +2.199 | +2.199 | 10 | yes |
| 7.4 | 17 | +2.399 | +2.399 | 10 | yes |
| 7.6 | 18 | -2.401 | -2.401 | 10 | yes |
| 7.8 | 18 | -2.201 | -2.201 | 10 | yes |
| 8.0 | 18 | -2.001 | -2.001 | 10 | yes |
| 8.2 | 18 | -1.801 | -1.801 | 10 | yes |
| 8.4 | 18 | -1.601 | -1.601 | 10 | yes |
| 8.6 | 18 | -1.401 | -1.401 | 10 | yes |
| 8.8 | 18 | -1.201 | -1.201 | 10 | yes |
| 9.0 | 18 | -1.001 | -1.001 | 10 | yes |
| 9.2 | 18 | -0.801 | -0.801 | 10 | yes |
| 9.4 | 18 | -0.601 | -0.601 | 10 | yes |
| 9.6 | 18 | -0.401 | -0.401 | 10 | yes |
| 9.8 | 18 | -0.201 | -0.201 | 10 | yes |
| 10.0 | 18 | -0.001 | -0.001 | 10 | yes |
