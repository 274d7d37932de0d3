# LaunchMix

LaunchMix is a 2.45 GHz CMOS micromixer downconverter, an analog hard macro on SKY130 for a duty-cycled Doppler presence sensor. A single-ended RF input drives a micromixer transconductor, an NMOS Gilbert quad commutates its two output currents at the LO, a PMOS mirror folds them into one node, and a resistive-feedback TIA turns that current into the IF voltage at a 10 kohm || 5 pF load. A 5-bit current DAC nulls the IF offset. Its code is found once in production by a successive-approximation search against a clocked comparator, read out on a scan pin, and reapplied at every wake-up. The macro runs from 1.62 to 1.98 V over -40 to 85 C.

The input stage is the CMOS port of the SiGe micromixer in "Monolithic Broadband Gilbert Micromixer With an Integrated Marchand Balun Using Standard Silicon IC Process" (Section III): the common-gate device and the diode it feeds share one current, so the input conductance gm1 + gm3 sets the 50 ohm match with no matching network, and the transconductor and TIA form a Cherry-Hooper pair whose gain is set by the feedback resistor. The differential LO comes from the testbench through a lumped model of a Marchand balun.

## Set-up

On a fresh machine, from the project's root:

```
make typical    # the whole circuit at tt: trim sequence, scan-out and mixing (top bench), with its figures
make test       # the tests: pytest, then `signoff run` on every configuration in signoff/
```

`make typical` takes about four minutes and `make test` 23 minutes on 8 cores in the run recorded below. `make -j8 benches` runs every bench at tt side by side, and `.ci/run` installs the Python packages and calls `make test`.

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
| lm_tia | xschem | two-stage Miller OTA, Rf 1 kohm, Cf 1.5 pF, its reference vref taken from ifp through a 0.5 MHz filter, bypassed from enable for 0.25 to 0.46 us and while a search runs (half) |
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

Every figure below comes from the `signoff run signoff/launchmix.toml` of the CI run (`.ci/run`) of commit 5392c5f in a clean clone (the CI run of commit 09bf773 gave the same figures, with -0.3107 for -0.3108 dB of model agreement at ss_cold), which simulates lm_rfstage, lm_quad and lm_mirror extracted from their layouts (fingers merged, every extracted capacitor kept) inside the schematic lm_top ("extracted core"). That run ended SIGNOFF PASS: every row of the specification is met, and the three planted faults of the configuration (Miller capacitor, crossed quad LO pair, SAR polarity) are caught. What is still open beyond the rows (the stretch noise figure, two plan margins and the model's large-signal fit) is listed in `signoff/pending`. `signoff run signoff/core.toml` ends SIGNOFF PASS: DRC clean in KLayout's deck and Magic's full rules, LVS matched for the three cells, core_s11 met, and the planted layout fault caught by LVS.

| Figure | Limit | Worst | At | Range over corners | Status |
|---|---|---|---|---|---|
| Whole circuit after the trim sequence (top), gain at 5 MHz IF, typical | at least 6 dB | 17.62 dB | tt | | met, extracted core |
| Whole circuit after the trim sequence (top), gain at 5 MHz IF | at least 6 dB | 17.12 dB | ss_cold | 17.12 to 17.89 dB | met, extracted core |
| Conversion gain at 5 MHz IF (conv) | at least 6 dB | 16.99 dB | ss_cold | 16.99 to 17.68 dB | met, extracted core |
| IF -3 dB bandwidth (ifbw) | at least 20 MHz | 23.2 MHz | ss_cold | 23.2 to 71.9 MHz | met, extracted core |
| Input return loss, 2.35 to 2.55 GHz, quad static (s11) | -9 dB or better | -10.88 dB | ss_cold | -12.16 to -10.88 dB | met, extracted core |
| Input return loss of the core alone (core_s11, signoff/core.toml) | -9 dB or better | -11.09 dB | ss_cold | | met, extracted core |
| Gain within 1 dB of final after enable (wake) | at most 2 us | 0.46 us | ss_cold | 0.19 to 0.46 us | met, extracted core |
| IF offset after trim, 20 fixed seeds (offset) | within +-20 mV | +4.91 mV | tt, seed 18 | -4.12 to +4.91 mV | met, extracted core |
| IF offset before trim, 20 fixed seeds (offset) | printed | +57.5 mV | tt | +20.1 to +57.5 mV | printed |
| IF offset after the code is written back at -40 C, 1.62 V and at 85 C, 1.98 V (offset) | within +-20 mV | -19.1 mV | tt, seed 16 | -19.1 to +15.7 mV | met, extracted core |
| OTA vref against comparator vref at the MSB strobe (top) | within +-2 mV | -0.64 mV | ss_cold | -0.64 to -0.06 mV | met, extracted core |
| Start of the OTA vref filter's bypass release after enable (bypass) | at least 1.1 us | 1.34 us | ff_hot | 1.34 to 2.66 us | met, schematic (lm_bias and lm_tia) |
| Supply current, enabled (conv) | at most 8 mA at tt | 3.27 mA | tt | | met, extracted core |
| Analog supply current, powered down (pdown) | at most 5 uA at ff_hot | 0.077 uA | ff_hot | | met, extracted core |
| TIA loop phase margin (tia_loop) | at least 45 deg | 77.3 deg | ff_hot | 77.3 to 95.6 deg | met, extracted mirror |
| Bias start-up, enable and supply ramp (startup) | at most 1 us | 0.29 us | ss_cold | 0.26 to 0.29 us | met, schematic (lm_bias alone) |
| Model minus transistors, gain at 5 MHz IF (model) | within +-1 dB | -0.31 dB | ss_cold | -0.31 to -0.02 dB | met, model and extracted core |
| Trim logic testbench around lm_model (logic) | no failed check, at least 50 checks | 0 of 962 failed | | | met, RTL and model |
| Trim logic reset test (logic) | no unknown output | 0 | | | met, RTL |
| lm_trim through the stock flow, routing violations (flow) | none | 0 | | | met, routed |
| lm_trim setup and hold slack, slow and fast, 5 % derate (flow) | at least 0 ns | hold 0.203 ns | fast | setup 9.12 and 9.62 ns, hold 0.745 and 0.203 ns | met, routed |
| IIP3, two-tone at tt (iip3, stretch) | at least -10 dBm | -2.9 dBm | tt | | met, extracted core |
| DSB noise figure, estimate from .noise (noise, stretch) | at most 15 dB | 18.2 dB | tt | | missed, extracted core |

The same two-tone run gives an IIP2 of -1.7 dBm from the difference tone at 10 MHz IF, which has no limit.

Project rows, all met: scan read-out errors 0 (top), gain with the LO at 0 dBm 16.88 dB at ss_cold (conv), comparator kickback -0.24 to -0.98 mV (comp), trim DAC step error under 0.004 LSB (trimdac), trim loop residual -1.16 to -0.72 mV with +23 mV injected (trim_loop), and code written back equal to the code found in all 40 write-backs (offset). `signoff/margins.toml` holds the rows that read device currents, on the schematic because the extracted devices are renumbered: quad tail ratio 1.000 at every corner, and each tail within 0.90 to 1.16 of its value without mismatch over the 20 seeds (review case R5).

Two design margins are thin and listed in `signoff/pending`: the untrimmed offset has a systematic part near +38 mV on the extracted core, so the codes found lie from 21 to 31, top ends at code 31 at ss_cold, and the worst write-back reads -19.1 mV in a seed at code 30, and the RF input node carries 0.63 to 0.70 pF against the plan's 0.5 pF.

The datasheet for integrators is doc/datasheet.rst, with its plots in doc/plots (`make datasheet-plots`). Records too long for CI are make targets whose results are committed in doc/records, misses included. The trim-ends, crossing and trim-residual records and the conv runs of the power-sweep and LO-drive records ran on the code of commit 09bf773, and those two records take lm_model's parameters from the model bench of the CI run of commit 5392c5f (the circuit is the same in both):

| Target | Record | Result |
|---|---|---|
| `make crossings` | crossings.md | every figure met at the ten crossing corners on the drawn core; the filter bypass starts to open 1.33 to 2.78 us after enable |
| `make trim-ends` | trim_ends.md | 20 seeds written back at all four ends: worst -19.1 mV, every code kept; the 27 C repeat reads -0.04 to -0.12 mV |
| `make trim-residual` | trim_residual.md | lm_trim around lm_model, offset swept over two steps: 47 of 47 points within half a step |
| `make records` | power_sweep.md, lo_drive.md | lm_model against conv: P1dB -16.9 dBm at tt on the transistors, the model within 0.8 dB at every corner; gain within 1 dB of +3 dBm down to -3 dBm of LO, the model within 0.2 dB of it at tt and ff_hot and 1.05 dB at ss_cold and -12 dBm |

### CPU time

Each ngspice run is single-threaded. Times are the wall time of one run, from the logs of the CI run of commit 5392c5f on 8 cores, where the three configurations ran side by side, the sign-off command ran up to eight runs at once, and nothing else ran on the machine.

| Bench | Simulated | Time per run | Runs in CI |
|---|---|---|---|
| offset | search 1.08 us, then two write-backs of 0.88 us, all at 40 ps, KLU | 319 to 349 s for the three runs | 20 seeds at tt |
| model | four block decks, conv at -40 and -15 dBm, lm_model in Icarus about 15 times | 264 to 279 s | 3 corners |
| top | 1.5 us transient, trim, scan-out, mixing | 231 to 243 s | 3 corners |
| wake | 1.4 us transient from enable | 133 to 142 s | 3 corners |
| flow | lm_trim through the stock OpenROAD flow, one thread | 85 s | once |
| ifbw | 0.8 us transient, five tones | 80 to 88 s | 3 corners |
| conv | 0.8 us transient | 70 to 87 s | 3 corners, one more at 0 dBm LO, 3 more under the crossed-LO fault |
| comp | comparator ramps | 70 to 72 s | 3 corners |
| noise | 0.8 us transient and two .noise runs | 71 s | tt |
| iip3 | 0.8 us transient, two tones | 68 s | tt |
| trim_loop | search around a stand-in IF path | 8 to 10 s | 3 corners |
| logic | testbench and reset test in Icarus | 5 s | once, again under the SAR fault |
| startup, pdown, s11, tia_loop, trimdac, bypass | transients, AC and DC | 7 s or less | 3 corners (pdown at ff_hot), tia_loop again under the Miller fault |

The whole `.ci/run` on a clean clone with an empty HOME took 23.3 minutes of wall time and 165 CPU minutes on 8 cores, within the 30 minute aim (commit 09bf773 took 25.1 minutes and 174 CPU minutes). The offset bench's 20 seeds are 110 of those CPU minutes. Three changes brought the run down from 54.0 minutes (306 CPU minutes, commit 3218cb6, with other simulations sharing the machine): each bit's sinks in lm_trimdac became one instance with mult (64 fewer devices in every transient with lm_top), the offset benches lost the kit buffers that drove only the logic's input bridges or the tester, and the write-backs read 0.53 to 0.63 us after enable and end at 0.88 us.

The benches of `make crossings` were run on the drawn core at the ten crossing corners (`doc/records/crossings.md`): every figure is within its limit there, the gain with 0 dBm of LO stays within 0.18 dB of its value at +3 dBm, and the bypass of the OTA's vref filter starts to open 1.33 to 2.78 us after enable, after the trim sequence.
