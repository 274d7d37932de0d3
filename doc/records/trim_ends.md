# Trim over temperature and supply

Each of the 20 fixed mismatch seeds was trimmed by the search at 27 C and 1.8 V at tt, with
lm_trim in the loop, and its code was written back through the scan port under pd, with
the LO stopped, at 27 C and 1.8 V and at all four ends of -40 and 85 C by 1.62 and 1.98 V.
Every run of a seed is its own ngspice run of the same netlist and seed, with lm_rfstage,
lm_quad and lm_mirror extracted from their layouts (fingers merged). The table below is
the one `make trim-ends` writes (`signoff sim benches/trim_ends.toml offset --corner tt
--samples 20`), run on the circuit of commit d32013d, with the TIA's reference from ifp
(85 min with four runs at a time). The sign-off command labels every row "on the
schematic" because five of the eight leaves are schematics.

- Every write-back returned the code found (codes 12 to 20), and the worst offset over the
  four ends is +8.03 mV (seed 12, -40 C and 1.62 V). With the first cut's reference the
  codes were 21 to 31 and the worst end read -19.1 mV.
- The repeat at 27 C and 1.8 V misses 0.5 mV on 14 of 20 seeds: the write-back reads
  0.25 to 0.90 mV under the search on every seed. The search reads its offset 0.35 us
  after done and the write-back 0.78 us after enable, both after the reference filter's
  bypass has closed, but in the saved waveforms of seed 20 both readings still drift by
  0.4 to 0.5 mV/us in opposite directions, so a node settling over microseconds after
  enable is left. Which node it is has not been found yet. It is listed in
  signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IF offset after the search at 27 C and 1.8 V | at least -20, at most 20 | -2.9863 | mV | tt sample 2 | -2.9863 | 2.2209 | met on the schematic |
| Offset after a write-back at 27 C and 1.8 V minus the offset after the search: the same mismatch draw in every run of a seed | at least -0.5, at most 0.5 | -0.8963 | mV | tt sample 20 | -0.8963 | -0.2547 | missed on the schematic |
| Worst offset after the write-back over the four temperature and supply ends | at least -20, at most 20 | 8.0257 | mV | tt sample 12 | -5.909 | 8.0257 | met on the schematic |
| Write-backs whose code register differs from the code found | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Offset after write-back at -40 C and 1.62 V | no limit | -0.8739 | mV | tt sample 1 | -5.909 | 8.0257 | measured on the schematic (stretch) |
| Offset after write-back at -40 C and 1.98 V | no limit | -1.0928 | mV | tt sample 1 | -5.3789 | 4.7901 | measured on the schematic (stretch) |
| Offset after write-back at 85 C and 1.62 V | no limit | 0.8519 | mV | tt sample 1 | -3.8316 | 3.8565 | measured on the schematic (stretch) |
| Offset after write-back at 85 C and 1.98 V | no limit | -0.1243 | mV | tt sample 1 | -5.5816 | 2.3025 | measured on the schematic (stretch) |
