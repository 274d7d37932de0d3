Design review
=============

The plan was reviewed against the specification before design work, by reviewers who
had no part in it and got only the requirements and the plan. They worked concrete
cases through it by hand and reported ten faults (R1 to R10), each fixed in the plan
before any circuit was drawn. A second reading of the plan later reported two more cases
(S1, S2), and a review of the revised plan after the first cut five more (T1 to T5).
A review of the drawn core, the model and the logic reported ten more (U1 to U10), and a
review of the plan revised after it four (V1 to V4). The table keeps the failing case, its
severity, the fix, and the test or run that covers it, with what that run showed. Of the
last two reviews it holds U1, V1, U2, U3, U7, U9 and V2, whose fixes have landed. The
others stay in the open items that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - R1
     - M1 to M3 at W 400 um put about 1.2 pF on the RF input, S11 of -7 dB at 2.55 GHz at every corner.
     - blocks the design
     - M1 to M4 at 20 fingers of 5 um, M1 and M2 at L 0.15, M3 and M4 at L 0.2. The input coupling capacitor is eight cap_mim_m3_2 units (13.6 pF), whose reactance takes little of the match.
     - s11 at every corner prints Im(Y_in)/omega at 2.35, 2.45 and 2.55 GHz beside s11_db, and core_s11 holds the extracted core alone. See T3 and T4 for the figures. The input node carries 0.63 to 0.69 pF on the extracted core, over the plan's 0.5 pF. Three attempts on the schematic (denser fingers, a stacked coupling array, both) reached 0.44 to 0.56 pF with the drawn wiring added, but the two that met 0.5 pF left M3 and M4 about 22 mV of headroom at ss_cold and lost bleed_balance there (doc/failures.rst, Input node), so the budget is listed (input_node_budget).
   * - R2
     - Reading the code out on scan_out shifted zeros into the code register that drives the DAC.
     - misses offset on every trimmed part
     - Non-destructive scan: the first scan clock captures the code, later ones recirculate it, and only a scan with scan_load writes the code.
     - Row scan_readout: top at every corner compares the code after the search, the scanned bits and the code after the scan. 0 differences at tt, ss_cold and ff_hot. offset scans out before it measures. The logic bench around lm_model reads the code out with scan_in at 0 and at 1 and checks it unchanged (logic bench, 962 checks, no failures).
   * - R3
     - M2's drain sat at the quad-tail level while M1 is a diode, so M2 carried 25 to 50 % more than M1 and the tails differed.
     - margin at tt, gain at ss_cold
     - Cascode M4 on M2, gated from vb_cg with M3.
     - Row quad_tail_balance (tails bench in signoff/margins.toml, every corner, on the schematic because the extracted devices can't be probed): tail ratio 1.000 at tt, ss_cold and ff_hot with the LO stopped. The same bench prints M3 and M4 Vds minus Vdsat: 0.043 V at ss_cold, 0.31 V at tt.
   * - R4
     - A successive-approximation search ends between zero and one step from the target: 18.2 mV of residual budget against 20 mV.
     - margin
     - A half unit steered from ifp to ifn during the search and back at done, so the search rounds.
     - offset over 20 seeds at tt on the extracted core (CI run of commit a1549e6): -3.02 to +2.28 mV after trim (untrimmed -24.5 to +20.2 mV). trim_loop with +23 mV injected: -1.16 to -0.72 mV over the corners. `make trim-residual` sweeps the model's untrimmed offset over two steps in 0.2 mV increments with lm_trim in the loop: 47 of 47 points within half a step (2.29 mV), largest +2.22 mV (doc/records/trim_residual.md).
   * - R5
     - The bleed copied a reference current while the branch current is set by a voltage, so one quad side fell to 0.13 mA at ss_cold.
     - margin in CI, yield in silicon
     - Bleeders copy a full-size replica of M2 and M4 (M2R, M4R), filtered near 5 MHz, at 59 % of the branch at tt. The vb_cg replica in lm_bias has four fingers.
     - Rows bleed_balance, bleed_share_p and bleed_share_n (tails bench, 20 seeds at tt, schematic, CI run of commit d32013d): each tail 0.85 to 1.21 (ip) and 0.93 to 1.18 (in) of its value without mismatch, the sides within 0.83 to 1.10 of each other. The CI run of commit 5392c5f read 0.93 to 1.16 and 0.90 to 1.15 on the same core, with other draws, because the mismatch draws follow the order of the devices in the netlist and lm_bias and lm_tia have changed since. With the first cut's W 10 replica the tails spread from 0.69 to 1.44, with five seeds outside 25 %.
   * - R6
     - +3 dBm into a 100 ohm balanced termination gave 0.32 V per gate, and 0 dBm gave 0.21 V.
     - margin (datasheet drive)
     - 200 ohm differential termination, which the balun transforms to.
     - conv prints the gate amplitude. Row gain_lo_0dbm on the extracted core (CI run of commit d32013d): 17.11 dB at ss_cold with 0 dBm of LO, against 17.30 dB at +3 dBm. `make records` (doc/records/lo_drive.md): the transistor gain stays within 1 dB of its +3 dBm value down to -3 dBm at tt, ss_cold and ff_hot. The model, whose transimpedance falls with LO amplitude as its if_lo runs show, tracks the transistors within 0.15 dB at tt, 0.35 dB at ff_hot and 0.93 dB at ss_cold down to -12 dBm of LO (circuit of commit d32013d). With the first cut's reference it missed by 1.05 dB at ss_cold and -12 dBm.
   * - R7
     - With vlo_cm at vdda the quad's window moved 0.16 V between the sf and fs skews and went negative at one of them.
     - blocks the headroom plan
     - vlo_cm from a feedback-free replica (mirror diode, 0.15 V drop, quad switch as a diode) that saturates near vdda. No mirror level shift.
     - The first cut's crossing runs gave at least 16.0 dB at sf and fs, -40 C, 1.62 V and at ff, 85 C, 1.98 V, with the quad's Vds at the LO crossing as low as 0.026 V (sf_cold). That Vds proxy is replaced by the plan's criterion: the gain at 0 dBm of LO within 1 dB of its value at +3 dBm at every crossing corner (row gain_lo_drive in benches/crossings.toml, make crossings). With the drawn core extracted, over the ten crossing corners (circuit of commit d32013d): the largest drop from +3 to 0 dBm is 0.22 dB (ff_hot_lowv), and at five corners 0 dBm gives more gain. conv reads at least 16.54 dB, s11 -10.87 dB worst, the TIA phase margin at least 54.1 deg and start-up at most 0.30 us (doc/records/crossings.md).
   * - R8
     - With vddd off, pd read 0 and the macro turned on: about 3.7 mA at ff_hot.
     - misses powerdown_current
     - The pd shifter in lm_bias reads an absent vddd as power-down. The code register resets to 10000.
     - pdown at ff_hot prints both states (CI run of commit d32013d): 0.077 uA with pd high and 0.129 uA with vddd absent (0.075 uA in both in the CI run of commit 5392c5f). The reset test of the logic bench reports no unknown output and code 10000 after reset (row logic_reset).
   * - R9
     - The StrongARM's kickback on the 2 kohm vref replica gave 12 mV of offset with the same sign on every die.
     - misses offset
     - Preamplifier with a weak clocked tail, cut once the latch has decided, and the comparator's own tap on vref (6.7 kohm on one 30 x 30 um MIM unit, 1.82 pF).
     - Row comparator_kickback (comp, every corner, CI run of commit 79e16f4): trip point on the real replica against the static one -0.09 to -0.39 mV, and static trip offset -1.86 mV at ff_hot, because the 1.82 pF tap no longer matches the 5 pF IF load on the other input (-0.13 to -0.67 mV and within 0.74 mV with the earlier 5 pF tap, CI run of commit d32013d).
   * - R10
     - Each quad side empties when the RF current amplitude reaches its DC current, about 10 dB before the TIA compresses, so a model fitted to the TIA alone is 10 dB optimistic.
     - margin (model and datasheet)
     - Bleed 61 %. The model's quad side current is fitted to the whole path's compression at -15 dBm (conv) at each corner, with the output swing to vdda. A first fit to a power sweep of the RF stage and static quad left the model 1 to 2 dB optimistic in P1dB, because that path stays nearly linear to -10 dBm.
     - `make records` (doc/records/power_sweep.md, circuit of commit d32013d), conv on the extracted core against lm_model from -40 to -10 dBm at tt, ss_cold and ff_hot: input P1dB -13.1, -15.2 and -16.9 dBm on the transistors, -14.0, -15.1 and -17.4 dBm on the model. The model is within 0.47 dB at every power of the sweep. With the first cut's reference the transistors' P1dB was -16.9, -18.3 and -18.6 dBm. iip3 at tt reads -3.2 dBm (CI run of commit d32013d).
   * - S1
     - No bench checks conversion gain on the extracted core, and wiring and well capacitance at the quad tails could take gain below 6 dB while S11 hardly moves.
     - could ship below the main limit
     - signoff/launchmix.toml gives the three drawn leaves their layouts, so every row of the whole circuit runs on the extracted core.
     - Rows gain and function on the extracted core (lm_core's three leaves extracted, fingers merged): conv 17.78 dB at tt, 17.30 dB at ss_cold, 17.85 dB at ff_hot; top after the trim sequence 17.79, 17.39 and 17.84 dB (CI run of commit d32013d).
   * - S2
     - The trim code is found once at 27 C and reapplied from -40 to 85 C, while the offset bench trimmed and measured at one temperature.
     - could miss offset over temperature
     - ib_dac is flat within 0.15 % from -40 to 85 C at tt. The offset bench writes the code found back through the scan port, under pd with the LO stopped, in runs of its own at -40 C and 1.62 V and at 85 C and 1.98 V.
     - Row trim_temperature over the 20 seeds at tt on the extracted core (CI run of commit a1549e6): offset after write-back -5.88 to +7.98 mV, worst in seed 12, code written equal to code found in every pass. With the first cut's reference the untrimmed offset was +20 to +58 mV, two seeds trimmed to code 31, and the write-backs read -18.9 to +16.8 mV.
   * - T1
     - The OTA's new vref filter (0.3 us) is still settling when the search strobes its MSB about 0.5 us after enable, tens of millivolts away at ff_hot.
     - misses offset on every die
     - lm_tia bypasses its 83 kohm filter resistor with an LVT PMOS switch from enable until an RC timer (161 kohm res_high_po on 3.6 pF from vdda) ends it, and again while half is high, so the reference also follows each step of the search. The first timer, a 1 uA ramp, opened the bypass 0.56 to 1.7 us after enable, and the second (0.96 Mohm of res_xhigh_po) 1.3 to 2.7 us after enable, which V1 ruled out.
     - Row vref_settled (top, every corner, CI run of commit d32013d): the OTA's vref minus the comparator's at the MSB strobe +0.095 mV at tt, +0.26 mV at ss_cold, -0.001 mV at ff_hot, with the comparator's tap at 2.3 kohm (at 7 kohm it read +1.48 mV at ss_cold). CI run of commit 79e16f4, with the tap on 1.82 pF: +0.026, +0.055 and -0.213 mV. Rows vref_filter_closed and vref_filter_after_search (bypass, schematic lm_bias and lm_tia, CI run of commit 79e16f4): the bypass is off 0.53, 0.72 and 0.39 us after enable at tt, ss_cold and ff_hot, and 179, 248 and 127 ns after the end of a search, before the offset readings at 0.78 us after enable and 0.35 us after done. Over the ten crossing corners (bypass bench while designing) the worst are 0.723 us (ss_hot_lowv) and 281 ns (sf_cold).
   * - T2
     - Trim over temperature as separate runs of the search and four write-backs would cost 11 to 17 CPU minutes a seed.
     - misses the CI aim
     - One command bench (launchmix.trim_bench): the search, then one short run of the same seed for each write-back, all at 40 ps steps. All four ends and a write-back at 27 C and 1.8 V are the make target trim-ends.
     - `make trim-ends` on the extracted core (doc/records/trim_ends.md, circuit of commit d32013d): every write-back returned the code found, worst offset +8.03 mV over the four ends, but the repeat at 27 C and 1.8 V reads -0.25 to -0.90 mV and misses 0.5 mV on 14 of 20 seeds (listed as writeback_repeat). With the 0.96 Mohm timer it read -0.04 to -0.12 mV, and with the first filter timer it missed 0.5 mV on 3 seeds (worst -0.99 mV). CI runs the two far ends for each of the 20 seeds.
   * - T3
     - The 20 pF MIM's metal3 bottom plate (about 140 fF) is carried neither by the kit's model nor by the schematic, and takes s11 at ss_cold to about -9.7 dB.
     - the locked core_s11 row had 0.7 dB left
     - Eight cap_mim_m3_2 units of 29 x 29 um (13.6 pF) with the metal4 plate (95 fF) on rf_in, M3 and M4 at L 0.2 for more input conductance at ss_cold, M1 to M4 at 20 fingers.
     - s11 on the schematic with the plate carried as a capacitor, worst of 2.35 to 2.55 GHz: -12.41 dB at tt, -11.43 dB at ss_cold, -12.10 dB at ff_hot (first cut with its plate: -9.77 dB at ss_cold). On the extracted core see T4.
   * - T4
     - Magic extracts a well's area term only, about a third of the kit's p-well to deep n-well junction, so the extracted core is optimistic at g1, n2 and the quad tails.
     - extracted core optimistic on a locked row
     - g1 and n2 are ports of lm_rfstage. lm_core adds the difference for each drawn p-well (M3 and M4 two 6.61 x 7.14 um wells each, the quad two 6.53 x 6.00 um wells a tail) at its reverse bias, under the parameter well_junction.
     - s11 on the extracted core with the difference, worst of 2.35 to 2.55 GHz: -12.16 dB at tt, -10.88 dB at ss_cold, -11.91 dB at ff_hot. At ss_cold the input reads 629 fF at 2.45 GHz with the difference and 589 fF without it.
   * - T5
     - The generator draws a MIM of at most 30 x 30 um, while the schematic held one W 100 L 100 device, so LVS of lm_rfstage would fail.
     - blocks LVS
     - The schematic holds the eight units as separate instances.
     - signoff/core.toml: drc and lvs pass for lm_rfstage, lm_quad and lm_mirror, and the planted layout fault quad_finger (one quad finger on the other LO line) fails lvs.
   * - U1
     - Production trim at 27 C and 1.8 V on slow-NMOS material: with the TIA's reference from a replica on vdda, ifn sat 22 to 26 mV above ifp with the LO running, the quad's drain sensitivity made it +38 mV (tt) and +60 mV (ss_cold) of systematic offset, and the code saturated at 31 on 3 of 10 ss seeds.
     - misses offset on slow wafers
     - The OTA's reference and the comparator's come from ifp through the existing 0.5 MHz filter, and the vref replica is gone, so V(ifn) equals V(ifp) at DC at every corner and code. The OTA's NMOS mirror keeps the density of its PMOS loads, because at L 1.5 it put -12 mV of systematic offset back (doc/failures.rst, Noise).
     - CI run of commit 79e16f4, extracted core: top without mismatch finds code 16 at tt, ss_cold and ff_hot inside the code_band row's 6 to 25 (codes 26 at tt and 31 at ss_cold before). offset over 20 seeds at tt: untrimmed -21.1 to +20.6 mV, codes 12 to 20, trimmed -5.48 to +2.09 mV, written back at -40 C, 1.62 V and 85 C, 1.98 V -9.55 to +7.10 mV (-19.1 mV worst before). make trim-process (circuit of commit bba06a4): 20 seeds at each of ss, ff, sf and fs, codes 11 to 22, trimmed -7.53 to +3.86 mV, written back -10.80 to +10.27 mV, every one of the 80 seeds within 20 mV. Its first run (circuit of commit b859db8) left 10 sf seeds at -20.6 to -31.1 mV after the write-back at -40 C and 1.62 V, because the bypass could not charge the filter onto ifp before the timer ended there, and MBYP went from W 4 to W 16 (doc/failures.rst, Trim over temperature). The DAC step inside the whole circuit with the LO running (dac_step): 4.86 to 5.12 mV from code 16 to 17 and 4.87 to 5.11 mV averaged from 8 to 24, against the designed 5 mV.
   * - V1
     - With ifp as the reference, the filter's bypass changes the gain: while it conducts ifn follows ifp at the IF, so a release 1.3 to 2.8 us after enable leaves the gain off its final value past 2 us, and wake and top read it before the release.
     - misses wake_up, hidden by the benches
     - The bypass timer starts its release 0.28 to 0.52 us after enable and half holds the bypass on while a search runs. top reads its gain 0.2 us after the bypass has closed, and wake reads its final gain 0.7 us after the last release. Benches that start enabled hold half high for their first 150 ns (lo_start in control_hold), as the timer does at a wake-up, because the filter otherwise settles through their window.
     - wake (CI run of commit 79e16f4, extracted core): 0.47, 0.565 and 0.385 us at tt, ss_cold and ff_hot (0.365, 0.46 and 0.265 us in the CI run of commit d32013d, before the later release). A wake run at ss_cold showed 19.6 dB at 20 MHz while the bypass conducts and 14.95 dB after it (signoff sim while designing, before the OTA change). top's gain 17.78, 17.37 and 17.84 dB (CI run of commit 79e16f4). The 27 C write-back repeat is a record of make trim-ends.
   * - U2
     - The model took its DAC step with the LO stopped and its offset with the LO running, and added the trim outside its transimpedance, so it trimmed to code 24 where the circuit found 26, and to 29 where the circuit saturated at 31.
     - model wrong on the trim
     - The model bench takes the offset and the step from the same LO-running runs (if_lo at codes 16 and 17). With the reference from ifp (U1) the circuit's step no longer follows the LO, because the DAC's current is DC and ifn follows ifp below the filter's corner, so lm_model adds the step outside the LO's loss of transimpedance instead of through it. The bench runs lm_trim's search around lm_model and, in the same run, the offset deck's search around the circuit, and prints both codes. The model has no comparator offset (comp_offset_v 0).
     - model bench (CI run of commit 79e16f4, extracted core): model code 16 and circuit code 16 at tt, ss_cold and ff_hot (row model_code at tt). Steps with the LO running 4.98, 4.88 and 5.12 mV, with the quad held 5.01, 4.95 and 5.12 mV. Residual after the search 1.03, 0.94 and -2.30 mV in the model, -1.52, 1.44 and -3.74 mV in the circuit. The whole bench took 423 to 454 CPU seconds a corner. Through the LO's loss, as first cut, the fitted loss at tt (z_tia_ohm 919 ohm, lo_loss_s_per_v2 0.88 mS/V², knee 0.334 V, gate amplitude 0.772 V) would make the model's step 15 % larger with the LO stopped than running, where the circuit's differs by 0.6 %.
   * - U3
     - The logic testbench read the code with six scan clocks only, which rotate the word back onto itself, so a scan that stores on every read passed all 962 checks, and the planted logic fault inverted the comparator on one bit only.
     - the R2 bug class escapes the bench
     - The testbench reads the code with five, six and seven scan clocks, with scan_in at 0 and at 1, checks every bit on scan_out, and checks the code register on every clock until six clocks after scan_en falls. The planted fault drops scan_load from the store condition.
     - logic (CI run of commit e88b876): 0 of 1066 checks failed on lm_trim. Under the fault scan_store, 36 checks fail (every five- and seven-clock read of a code other than 00000 and 11111), and the fault is caught.
   * - U7
     - Each IF strap of the drawn quad coupled more to one LO bus than the other, and both edge units of each well drove ifp.
     - offset
     - The LO buses trade their inner and outer tracks between the two halves of the row, and the units alternate (A1 MA1 MA2 MA1 MA2, B1 MB1 MB2 MB1 MB2, B2 MB2 MB1 MB2 MB1, A2 MA2 MA1 MA2 MA1), so each hole has one edge unit on ifp and one on ifn.
     - Extraction of commit 27a7e50 (signoff run signoff/core.toml, PEX netlist of lm_quad): ifp to lo_p_g 1.192 fF and to lo_n_g 1.192 fF, ifn to lo_p_g 1.178 fF and to lo_n_g 1.178 fF (1.519, 0.851, 0.848 and 1.517 fF before), so the differential coupling is 0.000 fF against 1.338 fF. offset over 20 seeds at tt (CI run of commit e88b876): untrimmed mean -1.53 mV (-0.26 mV before), trimmed -3.30 to +2.33 mV. The in port under ip's metal3 strap and the LO ports at opposite ends are not changed yet.
   * - U9
     - The crossed-LO fault ran only the transistor gain row, so nothing showed that it moves a figure of the model.
     - a fault requirement unshown
     - Row model_gain holds lm_model's own gain at tt at 6 dB or more, and the fault quad_lo_swap_model applies the same patch and must fail it.
     - CI run of commit e88b876: model_gain 17.63 dB at tt, and quad_lo_swap_model is caught. A model run at tt under the patch (signoff sim, before the quad was redrawn) gave 2.85 dB for the model and 3.38 dB for the transistors, with the model's RF transconductance at 3.2 mS against 19.1 mS.
   * - V2
     - The additions of the revised plan would take CI well past its 30 minute aim.
     - misses the CI aim
     - The offset decks keep trtol at 7 with the logic's XSPICE devices in the circuit (doc/failures.rst, CI time), which halved the offset bench. The comparison and fault rows added run at tt alone.
     - Clean-clone CI of commit 79e16f4, with the model's code row and nothing else on the machine: 28.0 minutes and 155 CPU minutes. Of commit a1549e6: 18.9 minutes and 126 CPU minutes. Of commit e88b876, with dac_step, model_gain and its fault added: 27.6 minutes and 166 CPU minutes, with one model bench at a time of other work sharing the machine.

Runs
----

Unless a row says otherwise, figures come from one ``signoff run
signoff/launchmix.toml`` of the configuration as committed with this table, with the
drawn core extracted, and the drawn-core checks from ``signoff run signoff/core.toml``. Figures marked as taken while designing come from ``signoff sim`` runs
of single benches. The crossing figures come from the benches of ``make crossings`` run once outside CI on the drawn core, recorded in ``doc/records/crossings.md``.
