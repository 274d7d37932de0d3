# Trim over temperature and supply

Each of the 20 fixed mismatch seeds was trimmed by the search at 27 C and 1.8 V at tt, with
lm_trim in the loop, and its code was written back through the scan port under pd, with
the LO stopped, at 27 C and 1.8 V and at all four ends of -40 and 85 C by 1.62 and 1.98 V.
Every run of a seed is its own ngspice run of the same netlist and seed, with lm_rfstage,
lm_quad and lm_mirror extracted from their layouts (fingers merged). The table below is
the one `make trim-ends` writes (`signoff sim benches/trim_ends.toml offset --corner tt
--samples 20`), run at commit edf28b8. The sign-off command labels every row "on the
schematic" because five of the eight leaves are schematics.

- Every write-back returned the code found, and the worst offset over the four ends is
  -18.9 mV (seed 18, 85 C and 1.98 V), inside the specification's 20 mV.
- The repeat at 27 C and 1.8 V missed its 0.5 mV bound on 3 of the 20 seeds (worst
  -0.99 mV, seed 12). The write-back is settled (seed 12 reads -4.07 mV from 0.57 to
  0.75 us after enable, within 0.01 mV), while the search run reads -3.07 mV in its
  window just after done and scan-out, and stays near -2.9 mV to its end. The two runs
  differ in what the search leaves behind (comparator strobes and the half unit), not
  in the mismatch draw, since the codes match and the other 17 seeds repeat within
  0.5 mV. The cause is not yet found; the miss is listed in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IF offset after the search at 27 C and 1.8 V | at least -20, at most 20 | 5.6665 | mV | tt sample 4 | -4.423 | 5.6665 | met on the schematic |
| Offset after a write-back at 27 C and 1.8 V minus the offset after the search: the same mismatch draw in every run of a seed | at least -0.5, at most 0.5 | -0.9923 | mV | tt sample 12 | -0.9923 | -0.0817 | missed on the schematic |
| Worst offset after the write-back over the four temperature and supply ends | at least -20, at most 20 | -18.914 | mV | tt sample 18 | -18.914 | 16.795 | met on the schematic |
| Write-backs whose code register differs from the code found | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Offset after write-back at -40 C and 1.62 V | no limit | 10.713 | mV | tt sample 1 | -1.9658 | 16.795 | measured on the schematic (stretch) |
| Offset after write-back at -40 C and 1.98 V | no limit | 8.5061 | mV | tt sample 1 | -0.69 | 15.237 | measured on the schematic (stretch) |
| Offset after write-back at 85 C and 1.62 V | no limit | -13.587 | mV | tt sample 1 | -17.787 | -2.5305 | measured on the schematic (stretch) |
| Offset after write-back at 85 C and 1.98 V | no limit | -14.344 | mV | tt sample 1 | -18.914 | -0.9033 | measured on the schematic (stretch) |
