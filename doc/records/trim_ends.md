# Trim over temperature and supply

Each of the 20 fixed mismatch seeds was trimmed by the search at 27 C and 1.8 V at tt, with
lm_trim in the loop, and its code was written back through the scan port under pd, with
the LO stopped, at 27 C and 1.8 V and at all four ends of -40 and 85 C by 1.62 and 1.98 V.
Every run of a seed is its own ngspice run of the same netlist and seed, with lm_rfstage,
lm_quad and lm_mirror extracted from their layouts (fingers merged). The table below is
the one `make trim-ends` writes (`signoff sim benches/trim_ends.toml offset --corner tt
--samples 20`), run on the circuit of commit bba06a4 (about 55 min with three runs at a
time, beside `make trim-process`). The sign-off command labels every row "on the
schematic" because five of the eight leaves are schematics.

- Every write-back returned the code found (codes 12 to 20), and the worst offset over the
  four ends is -9.55 mV (seed 9, 85 C and 1.98 V).
- The repeat at 27 C and 1.8 V reads -0.24 to -0.12 mV on all 20 seeds, within 0.5 mV.
  On the circuit of commit d32013d it read -0.90 to -0.25 mV, 14 seeds outside, because
  the reference filter was still settling at both readings (doc/failures.rst, Trim over
  temperature).
- The comparator's tap and the hold's new devices change the mismatch draws of lm_trimdac
  and lm_comp, so the seeds' codes and offsets are not comparable one by one with the
  earlier record.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IF offset after the search at 27 C and 1.8 V | at least -20, at most 20 | -5.4752 | mV | tt sample 7 | -5.4752 | 2.0915 | met on the schematic |
| Offset after a write-back at 27 C and 1.8 V minus the offset after the search: the same mismatch draw in every run of a seed | at least -0.5, at most 0.5 | -0.2447 | mV | tt sample 20 | -0.2447 | -0.1211 | met on the schematic |
| Worst offset after the write-back over the four temperature and supply ends | at least -20, at most 20 | -9.5548 | mV | tt sample 9 | -9.5548 | 7.102 | met on the schematic |
| Write-backs whose code register differs from the code found | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Offset after write-back at -40 C and 1.62 V | no limit | -4.4966 | mV | tt sample 1 | -5.1304 | 7.102 | measured on the schematic (stretch) |
| Offset after write-back at -40 C and 1.98 V | no limit | -6.0439 | mV | tt sample 1 | -7.0506 | 3.101 | measured on the schematic (stretch) |
| Offset after write-back at 85 C and 1.62 V | no limit | -3.8634 | mV | tt sample 1 | -7.0296 | 2.9929 | measured on the schematic (stretch) |
| Offset after write-back at 85 C and 1.98 V | no limit | -5.2809 | mV | tt sample 1 | -9.5548 | 2.7351 | measured on the schematic (stretch) |
