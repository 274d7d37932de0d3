# LaunchMix

LaunchMix is a 2.45 GHz CMOS micromixer downconverter, an analog hard macro on SKY130 for a duty-cycled Doppler presence sensor. A single-ended RF input drives a micromixer transconductor, an NMOS Gilbert quad commutates its two output currents at the LO, a PMOS mirror folds them into one node, and a resistive-feedback TIA turns that current into the IF voltage at a 10 kohm || 5 pF load. A 5-bit current DAC nulls the IF offset. Its code is found once in production by a successive-approximation search against a clocked comparator, read out on a scan pin, and reapplied at every wake-up. The macro runs from 1.62 to 1.98 V over -40 to 85 C.

The input stage is the CMOS port of the SiGe micromixer in "Monolithic Broadband Gilbert Micromixer With an Integrated Marchand Balun Using Standard Silicon IC Process" (Section III): the common-gate device and the diode it feeds share one current, so the input conductance gm1 + gm3 sets the 50 ohm match with no matching network, and the transconductor and TIA form a Cherry-Hooper pair whose gain is set by the feedback resistor. The differential LO comes from the testbench through a lumped model of a Marchand balun.

## Set-up

On a fresh machine, from the project's root:

```
make typical    # the whole circuit at tt: trim sequence, scan-out and mixing (top bench), with its figures
make test       # the tests: pytest, then `signoff run` on every configuration in signoff/
```

`make typical` takes about four minutes and `make test` 28 minutes on 8 cores in the run recorded below. `make -j8 benches` runs every bench at tt side by side, and `.ci/run` installs the Python packages and calls `make test`.

The project needs these tools on PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog, Magic, Netgen, KLayout with its Python module, OpenROAD and Yosys with the OpenROAD flow scripts under FLOW_HOME, and Python 3 with numpy and pytest. The SKY130 kit (sky130A) must sit under PDK_ROOT (default /opt/pdk). The datasheet plots (`make datasheet-plots`) also need matplotlib, which CI does not use. The last line of `signoff run` is its verdict, and only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Operating conditions

| Quantity | Value |
|---|---|
| RF input | 2.45 GHz, -40 dBm from 50 ohm (3.162 mV peak across a matched input) |
| LO drive | 2.445 GHz, +3 dBm from 50 ohm through the balun model (0.39 to 0.42 V peak on each quad gate) |
| Balun model | one primary coupled (k 0.9) to two secondary halves, inductor Q 15 at the LO, 50 to 200 ohm, 0.5 dB loss |
| IF load | 10 kohm in parallel with 5 pF to vssa |
| Supplies | vdda and vddd 1.62 to 1.98 V, -40 to 85 C |
| Trim clock | 40 MHz, ten clocks for the search |

Conversion gain is the IF amplitude at the load over 3.162 mV.

## Block diagram

```
 rf_in --Cc--+-- M1 (diode) -- M2 + M4 (cascode) --ip--+                 +-- ifp -- PMOS mirror (diode)
             |                                         +- quad (4 x N) --+           |
             +-- M3 (common gate) ----------------in---+      ^          +-- ifn -- PMOS mirror (out) --+-- sum
                    lm_rfstage                               |                 lm_mirror               |
 lo_p, lo_n -- lm_loin (AC coupling, 200 ohm termination) ---+                         Rf || Cf         |
                                                                          if_out <-- OTA (-) <---------+
 lm_bias: constant-gm core, start-up, fail-safe pd;                 ifp -- RC filter --> (+) vref
          vb_cg, vlo_cm, bias currents                              (bypass at enable and while half)
 lm_trimdac: 5-bit steering DAC, ifp or ifn  <-- code[4:0] -- lm_trim (SAR, scan) <-- lm_comp (if_out vs vref)
```

| Cell | View | Contents |
|---|---|---|
| lm_rfstage | xschem, drawn | M1 to M4 (20 x 5 um LVT, M3 and M4 at L 0.2), bleeders from a full-size replica of M2 and M4, eight 29 x 29 um MIM units (13.6 pF) of input coupling, power-down switches |
| lm_quad | xschem, drawn | four LVT switches in an A B B A row of p-wells, each pair's wells tied to its source |
| lm_mirror | xschem, drawn | LVT PMOS mirror in an n-well behind a standard-threshold header, LO-ripple capacitors |
| lm_loin | xschem | LO coupling, 200 ohm termination, gate bias resistors |
| lm_tia | xschem | two-stage Miller OTA, Rf 1 kohm, Cf 1.5 pF, its reference vref taken from ifp through a 0.5 MHz filter, bypassed from enable for 0.39 to 0.72 us and while a search runs (half) |
| lm_trimdac | xschem | 5-bit binary steering DAC and the search half unit |
| lm_comp | xschem | dynamic preamplifier, StrongARM latch, SR latch, own RC tap (12 ns) on vref |
| lm_bias | xschem | constant-gm reference, replicas for vb_cg and vlo_cm, pd shifter |
| lm_core | SPICE | lm_rfstage, lm_quad and lm_mirror, and the p-well junction that Magic's extraction leaves out |
| lm_top | SPICE | every analog leaf |
| lm_trim | SystemVerilog | SAR controller, code register, non-destructive scan; placed and routed by the stock OpenROAD flow (flow/) |
| lm_model | SystemVerilog | timed real-number model of lm_top, its parameters extracted by the model bench at each corner |

### Drawn core

`layout/lm_core.tcl` draws the three cells with the kit's device generators and explicit wires, and `make layout` writes their GDS under build/. `make merged` extracts them (signoff's Magic extraction) and merges each transistor's parallel fingers, which halves the time of the LO-driven transients. The plots below come from `make plots` (`layout/plot.py`).

| Cell | Size | Plot |
|---|---|---|
| lm_quad | 34.2 x 10.5 um | ![lm_quad](doc/plots/lm_quad.png) |
| lm_mirror | 53.6 x 42.1 um | ![lm_mirror](doc/plots/lm_mirror.png) |
| lm_rfstage | 144.4 x 100.1 um | ![lm_rfstage](doc/plots/lm_rfstage.png) |

## Results

Every figure below comes from the `signoff run signoff/launchmix.toml` of the CI run (`.ci/run`) of commit 79e16f4 in a clean clone with an empty HOME, which simulates lm_rfstage, lm_quad and lm_mirror extracted from their layouts (fingers merged, every extracted capacitor kept) inside the schematic lm_top ("extracted core"). That run ended SIGNOFF PASS: every row of the specification is met, and the four planted faults of the configuration (Miller capacitor, crossed quad LO pair on the transistor gain and on the model's gain, scan_load dropped from the store condition) are caught. What is still open beyond the rows (the stretch noise figure, the plan's input-node budget, the ideal stand-ins of some block benches, the trim-over-process record, the undrawn leaves and the other items of the design review not built yet) is listed in `signoff/pending`. `signoff run signoff/core.toml` ends SIGNOFF PASS: DRC clean in KLayout's deck and Magic's full rules, LVS matched for the three cells, core_s11 met, and the planted layout fault caught by LVS.

The TIA's reference is ifp, the mirror diode, seen through a 0.5 MHz filter, so the OTA holds ifn at the level of ifp at every corner and code and only mismatch is left to trim. Without mismatch the search ends at code 16 at tt, ss_cold and ff_hot. The first cut took the reference from a replica in lm_bias, which left +38 mV of systematic offset at tt and +60 mV at ss_cold on the extracted core (codes 21 to 31, code 31 at ss_cold, CI run of commit 5392c5f).

| Figure | Limit | Worst | At | Range over corners | Status |
|---|---|---|---|---|---|
| Whole circuit after the trim sequence (top), gain at 5 MHz IF, typical | at least 6 dB | 17.78 dB | tt | | met, extracted core |
| Whole circuit after the trim sequence (top), gain at 5 MHz IF | at least 6 dB | 17.37 dB | ss_cold | 17.37 to 17.84 dB | met, extracted core |
| Code found by the search without mismatch (top, code_band) | 6 to 25 | 16 | | 16 at every corner | met, extracted core |
| Trim DAC step inside the whole circuit, LO running, code 16 to 17 and 8 to 24 (dac_step) | printed, 5 mV designed | 4.86 mV | ss_cold | 4.86 to 5.12 mV (16 to 17), 4.87 to 5.11 mV (8 to 24) | printed, extracted core |
| Conversion gain at 5 MHz IF (conv) | at least 6 dB | 17.47 dB | ss_cold | 17.47 to 17.93 dB | met, extracted core |
| IF -3 dB bandwidth (ifbw) | at least 20 MHz | 32.8 MHz | ss_cold | 32.8 to 95.2 MHz | met, extracted core |
| Input return loss, 2.35 to 2.55 GHz, quad static (s11) | -9 dB or better | -10.87 dB | ss_cold | -12.16 to -10.87 dB | met, extracted core |
| Input return loss of the core alone (core_s11, signoff/core.toml) | -9 dB or better | -10.89 dB | ss_cold | -12.16 to -10.89 dB | met, extracted core |
| Gain within 1 dB of final after enable (wake) | at most 2 us | 0.565 us | ss_cold | 0.385 to 0.565 us | met, extracted core |
| IF offset after trim, 20 fixed seeds (offset) | within +-20 mV | -5.48 mV | tt, seed 7 | -5.48 to +2.09 mV | met, extracted core |
| IF offset before trim, 20 fixed seeds (offset) | printed | -21.1 mV | tt | -21.1 to +20.6 mV, sigma 12.5 mV, codes found 12 to 20 | printed |
| IF offset after the code is written back at -40 C, 1.62 V and at 85 C, 1.98 V (offset) | within +-20 mV | -9.55 mV | tt, seed 9 | -9.55 to +7.10 mV | met, extracted core |
| OTA vref against comparator vref at the MSB strobe (top) | within +-2 mV | -0.21 mV | ff_hot | -0.21 to +0.06 mV | met, extracted core |
| OTA vref filter bypass off after enable, no search (bypass) | at most 0.75 us | 0.72 us | ss_cold | 0.39 to 0.72 us | met, schematic (lm_bias and lm_tia) |
| OTA vref filter bypass off after the search ends (bypass) | at most 300 ns | 248 ns | ss_cold | 127 to 248 ns | met, schematic (lm_bias and lm_tia) |
| Supply current, enabled (conv) | at most 8 mA at tt | 3.50 mA | tt | | met, extracted core |
| Analog supply current, powered down (pdown) | at most 5 uA at ff_hot | 0.077 uA, one state of lm_comp's latch | ff_hot | | met, extracted core |
| TIA loop phase margin (tia_loop) | at least 45 deg | 56.6 deg | ss_cold | 56.6 to 60.1 deg | met, extracted mirror |
| Bias start-up, enable and supply ramp (startup) | at most 1 us | 0.29 us | ss_cold | 0.25 to 0.29 us | met, schematic (lm_bias alone) |
| Model minus transistors, gain at 5 MHz IF (model) | within +-1 dB | -0.34 dB | tt | -0.34 to -0.12 dB | met, model and extracted core |
| Gain of lm_model alone at tt (model, model_gain) | at least 6 dB | 17.58 dB | tt | | met, model |
| Code found around lm_model minus code found around the circuit (model, model_code) | within +-1 | 0 | tt | 16 against 16 at tt, ss_cold and ff_hot | met, model and extracted core |
| Trim logic testbench around lm_model (logic) | no failed check, at least 50 checks | 0 of 1066 failed | | | met, RTL and model |
| Trim logic reset test (logic) | no unknown output | 0 | | | met, RTL |
| lm_trim through the stock flow, routing violations (flow) | none | 0 | | | met, routed |
| lm_trim setup and hold slack, slow and fast, 5 % derate (flow) | at least 0 ns | hold 0.203 ns | fast | setup 9.12 and 9.62 ns, hold 0.745 and 0.203 ns | met, routed |
| IIP3, two-tone at tt (iip3, stretch) | at least -10 dBm | -3.2 dBm | tt | | met, extracted core |
| DSB noise figure, estimate from .noise (noise, stretch) | at most 15 dB | 17.18 dB | tt | | missed, extracted core |

The same two-tone run gives an IIP2 of -1.5 dBm from the difference tone at 10 MHz IF, which has no limit.

Project rows, all met: scan read-out errors 0 (top), gain with the LO at 0 dBm 17.26 dB at ss_cold (conv), comparator kickback -0.09 to -0.39 mV (comp), trim DAC step error under 0.004 LSB (trimdac), trim loop residual -1.16 to -0.72 mV with +23 mV injected (trim_loop), and code written back equal to the code found in all 40 write-backs (offset). `signoff/margins.toml` holds the rows that read device currents, on the schematic because the extracted devices are renumbered: quad tail ratio 1.000 at every corner, and over the 20 seeds the ip side within 0.85 to 1.21 and the in side within 0.93 to 1.18 of its value without mismatch, with the sides within 0.83 to 1.10 of each other (review case R5). These seeds draw differently from those of the CI run of commit 5392c5f (0.90 to 1.16), because lm_bias lost two devices and lm_tia gained four, and the mismatch draws follow the order of the devices in the netlist. The core is the same.

The RF input node carries 0.63 to 0.69 pF against the plan's 0.5 pF, listed in `signoff/pending` after three recorded attempts (doc/failures.rst, Input node).

The datasheet for integrators is doc/datasheet.rst, with its plots in doc/plots (`make datasheet-plots`, from the CI run of commit d32013d and the power-sweep record). Records too long for CI are make targets whose results are committed in doc/records, misses included. The crossing and model records ran on the circuit of commit d32013d and have not been rerun since the quad was redrawn and the reference filter's bypass and tap changed (listed in `signoff/pending`). The trim-ends and trim-process records ran on the circuit of commit bba06a4, which HEAD keeps; the trim-residual record runs lm_trim around lm_model's built-in values, which have not changed since commit 09bf773, where it ran:

| Target | Record | Result |
|---|---|---|
| `make crossings` | crossings.md | every figure met at the ten crossing corners on the drawn core; the reference filter's bypass off 0.34 to 0.66 us after enable and 97 to 252 ns after a search |
| `make trim-process` | trim_process.md | circuit of commit bba06a4, 20 seeds at each of ss, ff, sf and fs, trimmed at 27 C and 1.8 V: codes 11 to 22, trimmed -7.53 to +3.86 mV, written back at -40 C, 1.62 V and 85 C, 1.98 V -10.80 to +10.27 mV, every one of the 80 seeds within 20 mV and every code kept |
| `make trim-ends` | trim_ends.md | circuit of commit bba06a4: 20 seeds written back at all four ends, worst -9.55 mV, every code kept; the 27 C repeat reads -0.24 to -0.12 mV on every seed |
| `make trim-residual` | trim_residual.md | lm_trim around lm_model, offset swept over two steps: 47 of 47 points within half a step |
| `make records` | power_sweep.md, lo_drive.md | lm_model against conv: P1dB -13.1 dBm at tt on the transistors, the model's within 0.9 dB at every corner and its gain within 0.47 dB at every power; transistor gain within 1 dB of +3 dBm down to -3 dBm of LO, the model within 0.15 dB of it at tt, 0.35 dB at ff_hot and 0.93 dB at ss_cold down to -12 dBm |

### CPU time

Each ngspice run is single-threaded. Times are the wall time of one run, from the logs of the CI run of commit d32013d on 8 cores (the offset bench's from the CI run of commit a1549e6), where the three configurations ran side by side, the sign-off command ran up to eight runs at once, and nothing else ran on the machine.

| Bench | Simulated | Time per run | Runs in CI |
|---|---|---|---|
| offset | search 1.3 us, then two write-backs of 1.13 us, at most 29 ps a step with trtol 7, KLU | 204 to 229 s for the three runs | 20 seeds at tt |
| model | four block decks, conv at -40 and -15 dBm, lm_model in Icarus about 15 times | 296 to 358 s | 3 corners |
| top | 1.5 us transient, trim, scan-out, mixing | 215 to 230 s | 3 corners |
| wake | 1.4 us transient from enable | 130 to 139 s | 3 corners |
| flow | lm_trim through the stock OpenROAD flow, one thread | 98 s | once |
| ifbw | 0.8 us transient, five tones | 75 to 89 s | 3 corners |
| conv | 0.8 us transient | 73 to 82 s | 3 corners, one more at 0 dBm LO, 3 more under the crossed-LO fault |
| comp | comparator ramps | 75 to 82 s | 3 corners |
| iip3 | 0.8 us transient, two tones | 79 s | tt |
| noise | 0.8 us transient and two .noise runs | 72 s | tt |
| trim_loop | search around a stand-in IF path | 10 to 11 s | 3 corners |
| logic | testbench and reset test in Icarus | 6 s | once, again under the scan-store fault |
| startup, pdown, s11, tia_loop, trimdac, bypass | transients, AC and DC | 8 s or less | 3 corners (pdown at ff_hot), tia_loop again under the Miller fault |

The whole `.ci/run` of commit 79e16f4 on a clean clone with an empty HOME, with nothing else on the machine, took 28.0 minutes of wall time and 155 CPU minutes on 8 cores, with every configuration passing, the model bench's two searches and step run added (423 to 454 CPU seconds a corner for that bench). A first run of the same commit, beside the end of `make trim-process`, took 36.6 minutes. The per-bench times in the table above are from the earlier runs named there. The run of commit a1549e6 on a clean clone with an empty HOME took 18.9 minutes of wall time and 126 CPU minutes on 8 cores (31.5 minutes and 221 CPU minutes for commit d32013d). The run of commit e88b876, with the dac_step bench, the model's gain row and its crossed-LO fault added, took 27.6 minutes and 166 CPU minutes, while the simulations of one model bench at a time shared the machine. The offset bench's 20 seeds took about 72 of those CPU minutes against 163, because ngspice had lowered trtol to 1 for the whole circuit for the sake of the logic's XSPICE devices, and the offset decks now keep it at 7 (doc/failures.rst, CI time).

The benches of `make crossings` were run on the drawn core at the ten crossing corners (`doc/records/crossings.md`, circuit of commit d32013d): every figure is within its limit there, the gain with 0 dBm of LO stays within 0.22 dB of its value at +3 dBm, the phase margin is at least 54.1 deg, and the bypass of the TIA's reference filter is off 0.34 to 0.66 us after enable and 97 to 252 ns after the end of a search, before the offset readings of the trim sequence.
