# Trim over temperature and supply

Each of the 20 fixed mismatch seeds was trimmed by the search at 27 C and 1.8 V at tt, with
lm_trim in the loop, and its code was written back through the scan port under pd, with
the LO stopped, at 27 C and 1.8 V and at all four ends of -40 and 85 C by 1.62 and 1.98 V.
Every run of a seed is its own ngspice run of the same netlist and seed, with lm_rfstage,
lm_quad and lm_mirror extracted from their layouts (fingers merged). The table below is
the one `make trim-ends` writes (`signoff sim benches/trim_ends.toml offset --corner tt
--samples 20`), run on the netlists of commit 09bf773 (38 min on 8 cores, 240 CPU min).
The sign-off command labels every row "on the schematic" because five of the eight leaves
are schematics.

- Every write-back returned the code found, and the worst offset over the four ends is
  -19.1 mV (seed 16, 85 C and 1.98 V), inside the specification's 20 mV. The change from
  27 C to 85 C and 1.98 V grows with the code found, from about -5 mV at codes 21 and 22
  to -10 to -15 mV at codes 29 to 31, and the change to -40 C and 1.62 V likewise from
  about 0 to +6 to +13 mV. The DAC's correction and the offset it cancels move apart with
  temperature, so the seeds that trim near the top of the DAC have the least margin.
- The repeat at 27 C and 1.8 V reads -0.04 to -0.12 mV on all 20 seeds. The runs before
  the vref filter's RC timer missed 0.5 mV on 3 of 20 seeds (worst -0.99 mV), because the
  bypass opened during the search's offset window.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IF offset after the search at 27 C and 1.8 V | at least -20, at most 20 | 4.9057 | mV | tt sample 18 | -4.1197 | 4.9057 | met on the schematic |
| Offset after a write-back at 27 C and 1.8 V minus the offset after the search: the same mismatch draw in every run of a seed | at least -0.5, at most 0.5 | -0.124 | mV | tt sample 1 | -0.124 | -0.042 | met on the schematic |
| Worst offset after the write-back over the four temperature and supply ends | at least -20, at most 20 | -19.105 | mV | tt sample 16 | -19.105 | 15.668 | met on the schematic |
| Write-backs whose code register differs from the code found | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Offset after write-back at -40 C and 1.62 V | no limit | 7.0915 | mV | tt sample 1 | -1.9115 | 15.668 | measured on the schematic (stretch) |
| Offset after write-back at -40 C and 1.98 V | no limit | 4.3655 | mV | tt sample 1 | -1.2431 | 13.629 | measured on the schematic (stretch) |
| Offset after write-back at 85 C and 1.62 V | no limit | -17.979 | mV | tt sample 1 | -18.469 | -3.9151 | measured on the schematic (stretch) |
| Offset after write-back at 85 C and 1.98 V | no limit | -18.989 | mV | tt sample 1 | -19.105 | -2.1635 | measured on the schematic (stretch) |
