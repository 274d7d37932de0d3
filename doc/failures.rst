Design failures
===============

Each failure met while building the circuit, with its cause and the fix. Figures are
from ``signoff sim`` runs of the named bench on the schematic.

Input stage, quad and mirror
----------------------------

* **Transient stopped by the deep n-well diode.** The kit's p-well to deep n-well
  diode (``model__parasitic__diode_pw2dn``) stops ngspice's transient with "timestep
  too small", even alone with a 100 ohm source. The junctions of the isolated p-wells
  (quad pairs, M3, M4) are carried as fixed 55 fF capacitors, the value its model gives
  for 12 x 12 um at 0.7 V reverse bias.
* **Bleeders in triode.** The first bleed replica used a standard-threshold PMOS diode
  of 8 um. At 73 uA it needed 1.22 V of Vsg, so the bleeders went into triode, the
  stage drew 1.7 mA and the quad starved. The replica and bleeders became LVT devices.
* **Powered-down leakage of LVT PMOS.** An off ``pfet_01v8_lvt`` at L 0.35 leaks
  0.4 uA/um at ff, 1.98 V, 85 C. The mirror (2 x 200 um) and the bleeders leaked 45 uA
  (pdown at ff_hot). Both groups now sit behind standard-threshold headers (L 0.25,
  2 pA/um off), which cost 13 mV and 30 mV of headroom at ss_cold.
* **Gate pull-ups that defeat the headers.** With the headers in, pdown still read
  5.3 uA at ff_hot: the mirror gate was pulled to vdda in power-down and leaked through
  both LVT devices into the floating rail, and the bleeder gate did the same through
  the replica diode. The pull-ups now tie each gate to its own switched rail (vmir,
  vbl). pdown reads 0.075 uA at ff_hot.
* **S11 at ss_cold.** With M1 to M4 at 22 fingers of 5 um and an 8 pF coupling
  capacitor, s11 read -8.3 dB at ss_cold: 0.5 to 0.6 pF at the input node and a
  parallel input resistance near 94 ohm, because the branch current falls there. The
  devices went to 18 fingers and the coupling capacitor to 20 pF, and s11 read
  -11.1 dB at ss_cold in the first cut.
* **M3 in triode with the quad static.** Lowering vlo_cm by 0.15 V to give the quad
  more Vds with the LO running left the quad tails at 0.73 V in the static state at
  ss_cold, 40 mV above the input node, so M3 fell into triode and s11 read -8.3 dB.
  The vlo_cm replica keeps its 0.15 V drop.
* **vb_cg out of headroom.** With M3's body at vssa the replica needed vb_cg = 1.48 V
  at ss_cold from 1.62 V, and ran at 85 % of its current. M3, M4 and the replica M3R
  now sit in their own p-wells tied to their sources (vb_cg = 1.41 V at ss_cold).

Bias
----

* **Slow vlo_cm.** vlo_cm came from an 18 uA source and charges the 4 pF of LO coupling
  capacitors at enable, so it took 400 ns to settle and the IF offset drifted by 20 mV
  through the first trim steps. Its output leg now runs at 72 uA (offset settled within
  250 ns of enable).
* **Supply dependence of the reference.** Without cascodes on the constant-gm core the
  current moved by 12 % over the supply range, because of DIBL at L 0.15. Both NMOS
  branches are cascoded.
* **Start-up after a supply ramp.** A voltage-sensing start-up missed the case where
  the core node floated at 0.5 V with no current. The detector now senses current
  through a quarter copy of the sink mirror, and the kick goes to the mirror gate line.
* **Powered-down leak through a body diode.** The shared header leaked 1 uA through
  the vlo_cm replica diode and the forward-biased body diode of the quad replica. That
  leg got its own switch and its node is clamped.

TIA
---

* **Leaky first stage in power-down.** An off LVT PMOS mirror leaked 4 uA into a clamp.
  A standard-threshold switch now feeds all first-stage LVT PMOS, and the output
  pull-up is a standard-threshold device.
* **Back-fed first stage.** Pulling the first-stage nodes to vdda with the supply cut
  back-fed the stage through its loads (1.2 uA). They are clamped to vssa instead.
* **Low first-stage gain.** LVT PMOS loads at L 0.35 lost 4 dB of loop gain to
  channel-length modulation, so they went to L 0.5.

* **No LVT PMOS at L 0.15.** The first filter bypass switch was an LVT PMOS at L 0.15,
  which has no model bin, so the netlist failed to load. It is L 0.35.
* **Charge from a fast release.** With inverter edges on the bypass gate the release put
  2 to 3 mV on the filtered vref. A starved pull-up with 0.2 pF on the gate turns the
  switch off slowly, and the step is under 1 mV.
* **Bypass barely on at ss_cold.** Driven straight from the ramp with its well on vdda,
  the switch hardly conducted at the 1.0 V vref of ss_cold, and the OTA's vref lagged by
  3.3 mV at the MSB strobe. The well moved to vref and the gate got full swing.
* **Bypass opened too early.** A 0.8 pF timer opened the bypass 141 ns after enable at
  ff_hot, before vref had settled, which left up to 5 mV. The timer is 3.6 pF.

TIA reference
-------------

Figures in this section are from ``signoff sim`` runs of signoff/launchmix.toml (drawn
core extracted) while the reference was moved to ifp.

* **Systematic offset from the vref replica.** The TIA's reference came from a replica of
  the mirror diode in lm_bias, hung directly on vdda, while the mirror diode sits behind
  its header and drops another 17 mV once the LO runs. ifn then sat 22 to 26 mV above
  ifp, and the quad's drain sensitivity (1.5 mS at tt, 2.7 mS at ss_cold) turned that into
  +38 mV of untrimmed offset at tt and +60 mV at ss_cold. The codes found lay from 21 to 31
  and top ended at code 31 at ss_cold. The OTA's reference and the comparator's now come
  from ifp through the existing 0.5 MHz filter, and the replica is gone. top finds code 16
  at tt, ss_cold and ff_hot without mismatch.
* **Gain while the bypass conducts.** With ifp as the reference, ifn follows ifp at the IF
  while the bypass is on, and the gain rises by 4.7 dB at 20 MHz at ss_cold (wake: 19.6 dB
  against 14.95 dB after the release). The old timer released 1.3 to 2.7 us after enable,
  which would have left the gain off its final value past 2 us. The timer is now 156 kohm
  of res_high_po on 3.6 pF, whose release starts 0.25 to 0.46 us after enable, and lm_tia
  takes half as hold, so the bypass stays on while a search runs. wake reads 0.27 to
  0.47 us over the three corners.
* **Comparator tap lagging the reference.** The reference follows ifp through each DAC
  step of the search, and ifp moves by a few mV with the code. The comparator's 7 kohm and
  5 pF tap lagged 2.8 mV behind the OTA's reference 25 ns after the first step at tt, and
  1.5 mV at the MSB strobe at ss_cold (row vref_settled), where the bypass had just come
  back on. The tap resistor is now 2.3 kohm (12 ns). vref_settled reads 0.001 to 0.26 mV,
  and the kick shift in the comp bench -0.13 to -0.67 mV (it was -0.24 to -0.98 mV).
* **Reference filter settling through the measurement.** A bench that starts enabled takes
  its operating point with the LO stopped. Once the LO ran, ifp dropped by about 17 mV and
  the filtered reference followed it with 0.34 us, so the IF output ramped through the
  200 ns window and the ramp leaked into the 5 MHz bin (conv at tt read 17.16 dB against
  17.75 dB in top, and 200 ns windows at other start times read 16.8 to 18.6 dB). Such
  benches now hold half high for the first 150 ns through control_hold, as the timer holds
  the bypass at a real wake-up, and the model's if_lo deck holds it for 50 ns and runs
  450 ns. Its transimpedance then reads within 1 ohm in every later window.
* **Loop gain read through the mirror.** tia_loop injects its AC voltage in series with
  the reference input. With that input on ifp, the injection's return current through the
  filter and bypass parasitics reached ifn through the mirror and read as loop gain up to
  1.3 GHz (phase margin 407 deg). The bench holds ifp at AC ground with 1 nF, since its
  sinks keep ifp outside the TIA's loop, and read 76.8 to 94.8 deg with the first cut's OTA.
* **Time points on the edge grid.** After the reference change, write-backs of two seeds
  stopped with 'timestep too small' at 225 ns and 250 ns, on edges of scan_load and pd.
  With steps held at 40 ps and no other event, the time points marched on a 40 ps grid and
  landed within rounding of control edges on the 5 ns grid. The offset decks cap the step
  at 39 ps and keep 40 ps for their output grid.

Trim loop
---------

* **Systematic DAC error.** Sinks drawn as one device per bit gave 0.066 LSB of DNL at
  ss_cold, because the corner threshold shift depends on each device's width. Each unit
  is now its own device.
* **Comparator kickback.** A strongly clocked preamplifier tail kicked 38 fC into its
  inputs, +3.5 mV of trip offset at ff_hot, and the search rounded one code off. A weak
  tail, cut once the latch has decided, and a 5 pF RC tap on vref fixed it (kick shift
  under 1 mV).
* **Half unit that does not round.** Switching the half unit in and out moves if_out by
  a quarter step. It is steered from ifp to ifn instead, which moves if_out by half a
  step and makes the search round.
* **No reset pulse.** The trim sequence first lowered rst_n for no time at all, so the
  controller's registers kept unknown values: the untrimmed offset was measured at
  code 0 (+80 mV) and the scan read out the wrong bits. The bench now holds rst_n low
  for 30 ns before enable.
* **Clock edges seen twice by the controller.** With the controller's clock bridged in
  from an analog node, mismatch samples of offset came out with strobes two clocks long,
  searches that ended far from the target (-4.5 to -53 mV residual over four seeds, two
  of them at code 30 or 31), and scanned codes that differed from the code register. Icarus had taken clock edges that ngspice later stepped back
  over and handed again. The bench now clocks lm_trim from an event-driven 40 MHz source
  (``d_osc``), and every other logic input still comes through kit buffers. Over 20 seeds
  the residual after trim is -4.5 to +2.5 mV and the scanned code matches.
* **Scan write held off by power-down.** The controller gated its scan register and
  its code store with pd, so a stored code could not be written back at wake-up while
  the analog part is still powered down and the LO stopped. The scan path and the code
  register now run on the vddd clock whatever pd is, and only the search waits for
  enable.
* **Scan bits on the falling clock edge.** The first write-back runs stopped with
  "timestep too small" at 142.5 ns, where a scan_in edge fell on a falling edge of the
  event-driven clock. The bit edges now come 7.5 ns after a rising edge.

Drawn core
----------

* **Device generator placing nothing.** Under ``magic -dnull`` the kit's
  ``magic::gencell`` placed no device ("Box tool must be present"), because no box exists
  until one is set. Every placement now sets the box first.
* **Gate contacts at L 0.15.** The kit's generator ignores the top and bottom gate
  contact settings for more than one finger at L under 0.26 um and contacts the fingers
  alternately top and bottom. Each quad unit therefore reaches both sides, and each LO
  line has a bus on both sides of the row.
* **Latch-up spacing in lm_mirror.** Magic's full rules flagged header p-diffusion more
  than 15 um from an n-tap (LU.3), because the only vdda taps were on the far ring. An
  n-tap column was added at the header's other end.
* **Device probes lost after extraction.** The extracted lm_quad has one device per
  finger, named X0 to X39, so conv's ``@m`` probes of the tail currents found nothing.
  Tail currents and saturation margins moved to the tails bench of
  ``signoff/margins.toml``, which stays on the schematic, and conv keeps its node
  voltages.
* **S11 at ss_cold with the MIM bottom plate.** With the 20 pF cap_mim_m3_1 and its
  141 fF metal3 plate carried on rf_in, s11 read -9.77 dB at ss_cold, because the input
  conductance there was only 13.2 mS: M3 sits at 0.12 to 0.14 V drain-source and lost
  current at L 0.15. M3 and M4 went to L 0.2, M1 to M4 to 20 fingers, and the coupling
  capacitor to eight cap_mim_m3_2 units of 29 x 29 um (13.6 pF, 95 fF of metal4 plate).
  s11 reads -11.43 dB at ss_cold on the schematic with the plate carried.
* **Top-plate connectors of the MIM array.** The generator leaves a notch in the middle
  of each strip's end, and a connector there broke met5.2 spacing. The connector now
  runs into the strip body from one side.
* **Deep n-well edge.** The deep n-well's edge was 1.015 um from the p-well against
  1.03 um (nwell.5a). The deep n-well and its n-well ring were grown.
* **Power-down switch sources through the substrate.** The sources of MPD1 and MPD2
  reached vssa only through the substrate, which LVS refuses. They are joined to the
  vssa bus in metal.
* **Small gate pads.** The generator's unused gate pads broke the metal1 minimum area
  (met1.6). Every pad got a metal1 bar.
* **Bleed share of 0.695.** At L 0.35 the bleeder MBA runs at 0.71 V of Vsd against
  0.52 V on its diode MBR, so the 6:1 finger ratio gave 6.9:1 and the quad tails
  carried 31 % of the branch instead of 40 %. The ratio is now set from the simulated
  operating point (12 fingers against 24, 59 % at tt).
* **Replica mismatch multiplied into the tails.** Each tail is the branch current minus
  a bleed copied from a replica of M2, so the replica's error reaches the tail times
  k/(1-k), 2.28 at a bleed share k of 0.695. The W 10 replica (9.2 % sigma against M1)
  gave tails of 0.69 to 1.44 of nominal over the 20 seeds (tails bench, tt). M2R and
  M4R became full copies of M2 and M4, MBR 24 fingers, and the vb_cg replica in lm_bias
  four fingers instead of one. The tails now stay within 0.90 to 1.16 of nominal.
* **Long bleed mirror channels.** MBR at L 0.5 raised its Vsg and put M4R 26 mV into
  triode at ss_cold. L 0.35 stays, at 2.5 uA/um, which leaves M4R 0.154 V of margin.

Input node
----------

The plan gives the RF input node 0.5 pF, and the extracted core carries 0.63 to 0.69 pF
at 2.45 GHz. Split at ss_cold on the schematic (tt in brackets), g1 carries 379 fF
(345 fF): M2's gate 136 fF, with its Cgd about doubled because n2 swings against g1,
M1's gate 92 fF, M3's source 92 fF (68 fF, larger near triode at ss_cold), M3's p-well
51 fF, and a few fF of junctions. The MIM array's metal4 plate adds 95 fF at rf_in, the
13.6 pF array's series reactance appears as G_in^2/(w^2 C) (64 to 182 fF over the
corners), and the drawn wiring adds about 90 fF. Three attempts were made on the
schematic with the plate and the extracted wiring added as fixed capacitors. None was
drawn.

* **Denser fingers.** M1 to M4 and the bleed replica at 14 fingers of 5 um, and MPVB at
  46 fingers so that the branch keeps its current. The node fell to 0.52 to 0.56 pF with
  the wiring, s11 read -10.8 dB at ss_cold and every row held, but M3's headroom at
  ss_cold fell from 43 to 23 mV, because the denser M1 lifts g1.
* **Stacked coupling array.** The same stage on six cap_mim_m3_2 units of 29 x 29 um, each
  over a cap_mim_m3_1 of the same size (20.4 pF), halves the series term for 26 fF more
  plate. The node read 0.49 to 0.51 pF with the wiring, and bleed_balance failed at ss_cold
  (0.769), because with 23 mV of nominal headroom M3 and M4 leave saturation in some seeds.
* **Twelve fingers on the stacked array.** With MPVB at 50 fingers the node read 0.44 to
  0.46 pF with the wiring (about 0.49 pF at 2.35 GHz and ff_hot), s11 -10.4 dB at ss_cold
  and the gain 17.7 dB, but the headroom at ss_cold was 21 mV and bleed_balance read 0.756.

More branch current does not help, because it lifts g1 further. The budget needs about
20 mV of headroom at ss_cold from outside the input node first, so it stays listed.

Trim logic and its flow
-----------------------

* **A search that resumed after pd.** The first lm_trim froze a search under pd and
  resumed it at wake-up, so the code register held a half-searched code through
  power-down. Its self-checking testbench failed 39 checks, all in the cases of pd
  within a search. pd now abandons the search and restores the code held before it
  started, and the bench reports no failures (logic bench, 962 checks).
* **pd sampled without a synchroniser.** pd, like start and the scan pins, is sampled on
  clk. A pd edge that misses setup could end a search with done high and the old code
  back, so pd is constrained as a synchronous input in the flow's SDC and the datasheet
  asks the tester to meet setup and hold at clk.
* **Slack without wire parasitics.** The flow's report script first extracted the routed
  lm_trim and timed it in the same session, and the timer used no wire parasitics. The
  script now writes the SPEF and reads it back, as the stock flow's final report does,
  and fails on any driver with loads and no parasitics.

Model
-----

* **Compression of the whole path.** A quad side was expected to empty near -20 dBm of
  RF, so the model carries a side current fitted to a power sweep of the RF stage and
  quad (quad held static) instead of the DC tail current. The model bench's front run
  compresses by only 0.17 dB at -10 dBm at tt and 0.49 dB at ss_cold, so the fitted
  side current (7.2 mA at tt) left the model compressing only at its output, and its
  P1dB came out 1 to 2 dB above the transistors'. The model bench now also runs conv
  at -15 dBm and bisects the side current until lm_model loses as much gain there. It
  comes out at 0.20 to 0.34 mA (CI run of commit 5392c5f), near the 0.26 mA each side
  carries at DC, and in the power-sweep record the model's P1dB is within 0.8 dB of the
  transistors' on the extracted core.

Noise
-----

The DSB estimate at tt read 18.24 dB on the extracted core, with 11.08 dB from the RF
part, so 15 dB needs about two thirds of the IF noise power removed. The bleed replica's
filter resistor RF1 made 28 %, the OTA pair and its NMOS mirror 21 %. Three attempts were
made, each judged by the five largest contributors the noise bench prints.

* **Bleed filter at 0.5 MHz.** RF1 at L 100 and its capacitor as two 28 x 28 um units
  (schematic, the core not redrawn) took RF1 from 19.7 to 3.8 nV/rtHz and the estimate
  from 17.36 to 16.47 dB on the schematic. The bleed gate then charges for microseconds
  after enable and the IF level drifts with it, 70 mV between 1 and 3 us at ss_cold. A
  wake run over 3.2 us read 1.08 us at ss_cold, and the trim failed: two seeds read 96
  and 98 mV untrimmed, both searches ended at code 31, and the write-backs read up to
  36 mV. The filter stays at 5 MHz until it has its own bypass, held from enable through
  the search.
* **OTA first stage.** The pair, its loads and its tail at twice the width and twice the
  current (tail 200 uA), and M9 and M10 at L 1.5, took the share of the pair and mirror
  from 21 % to 11 % and the estimate from 18.24 to 17.42 dB on the extracted core. The
  loop crossing rose to 185 to 310 MHz, the phase margin fell to 57 deg, the IF
  bandwidth at ss_cold rose from 23.2 to 35.0 MHz, and the supply current by 0.2 mA.
  With the reference from ifp the estimate read 16.98 dB, but the untrimmed offset moved
  by about -12 mV (CI run of commit 2c3e30c: -9 to -29 mV over the seeds, codes 11 to 15,
  and top at code 13 and 14 without mismatch). At L 1.5 and twice the current the diode
  M9 sits well above the gate level of M6, where M10's drain o1 sits, so the first
  stage's PMOS mirrors run at unequal drain voltages. The old replica's +38 mV had hidden
  it. M9 and M10 are now at twice the width and L 0.5, the density of the first cut, and
  top finds code 16 again at tt. The estimate reads 17.25 dB, with a phase margin of
  56.8 to 60.2 deg.
* **Bias core noise through vb_cg.** The constant-gm core then made 15 % of the IF noise.
  Shorting its outputs one at a time in a scratch .noise deck showed that it arrives as
  common-mode current of the RF stage through vb_cg. 11 pF of MIM from pg to vdda took its
  share to 7 % and the estimate to 17.10 dB, but bias start-up at ss_cold rose from 0.29
  to 0.69 us, past the release of the OTA's reference filter bypass (0.46 us after enable
  at ss_cold), so the filtered reference would start away from ifp's final level. It was
  not kept.

The row stays listed as missed. RF1 now leads with 30 % of the IF noise, then the quad's
devices with about 5 % each.

Trim over temperature
---------------------

* **Repeat at 27 C off by up to 1 mV.** In `make trim-ends`, a write-back at 27 C and
  1.8 V read within 0.5 mV of the search's offset on 17 of 20 seeds only (worst
  -0.99 mV, seed 12), while every code matched. Runs of seed 12 with the LO stopped
  and the filter nodes saved found the cause. The 1 uA timer ramp opened the bypass of
  the OTA's vref filter 0.77 us after enable at tt, just as the search ended, and the
  opening switch put 0.5 mV on the filtered vref, which decays with 0.34 us. The
  search's window caught that step at about 1.7 times its size at if_out, and the
  write-back's window, 0.25 us earlier after enable, did not. The ramp also spread
  from 0.56 us (ff_hot, during the search) to about 1.7 us (ss_cold). The timer is now
  an RC from vdda (0.96 Mohm on 3.6 pF, switched off in power-down), whose release
  starts 1.3 to 2.8 us after enable over every corner and crossing, after the trim
  sequence's last offset reading. Row vref_filter_release (bench bypass) holds it.
  In `make trim-ends` the repeat then read -0.04 to -0.12 mV on all 20 seeds.
* **Record configuration with a pattern for every cell.** The first trim_ends.toml gave
  [library] a pattern for extracted netlists, so every seed failed on an undrawn leaf
  (no build/merged/lm_loin.spice). It now lists the three drawn cells one by one, as
  signoff/launchmix.toml does.

* **Repeat at 27 C off after the reference change.** With the reference from ifp and the
  short bypass timer, `make trim-ends` (circuit of commit d32013d) found the write-back at
  27 C and 1.8 V 0.25 to 0.90 mV under the search's offset on every seed, 14 of 20 outside
  0.5 mV, while every code was kept. Both readings come after the bypass has closed, but
  the saved waveforms of seed 20 show both still drifting, in opposite directions, by 0.4
  to 0.5 mV/us: in the write-back if_out minus vref rises from -1.50 to -1.29 mV between
  0.45 and 0.83 us after enable, and in the search it falls from -0.29 to -0.42 mV over
  0.4 us after done. A node that settles over microseconds after enable is left.
* **The slow node is the filter itself.** Seed 20 at 27 C was rerun with every node saved
  to 2.6 us (write-back) and 2.8 us (search), with xtrtol 7. From the readings on, ifp
  moved by under 0.08 mV, ifn and if_out followed vref, and vref settled on ifp with a
  time constant of about 0.72 us, not the 0.3 us of RFL on CFL1 and CFL2. Apart from the
  bypass timer, the only other node still moving was the comparator's tail (60 mV over
  2 us while unclocked).
  lm_comp's 5 pF tap capacitor hangs on vref through only 2.3 kohm, so it joins the
  filter's 3.6 pF. if_out minus vref moves 1.7 mV for each mV of vref minus ifp.

  ===========================  =================  =================
  vref minus ifp               After the search   In the write-back
  ===========================  =================  =================
  as the bypass has opened     +0.33 mV           -0.31 mV
  at the offset reading        +0.32 mV           -0.20 mV
  1.5 us later                 +0.08 mV           -0.02 mV
  ===========================  =================  =================

  After a search the opening switch kicks vref up by about 0.35 mV. In a write-back the
  switch opens 0.35 to 0.45 us after enable, while ifp is still rising by about 1.7 mV
  over its last 0.1 us, so vref is left under ifp, and the kick only partly offsets it.
  Both readings head for the same level (if_out minus vref near -0.95 mV), so the code
  written back is right and only the filter's settling differs.
* **Repeat at 27 C, where the filter's error comes from.** Seeds 2 and 5 were rerun with
  ifp, vref, the comparator's tap (innf) and the bypass gate saved, on the circuit of
  commit b859db8, where the repeat read -0.90 to -0.50 mV on seeds 1 to 6 (all six
  outside 0.5 mV). Three parts were found.

  - The comparator's clock falls on the same edge as done. Its reset kicks innf up by
    about 1.6 mV (8 fC on 5 pF), and MBYP starts to open on that edge, so part of the
    charge is left on the filter: +0.2 to +0.3 mV of vref minus ifp after the search.
  - MBYP's own channel charge, about 1.5 fC, lands on vref as it opens, in both runs.
  - In the write-back the release starts about 0.3 us after enable at tt, while ifp is still
    rising by about 1 mV after the LO start. vref lags by ifp's slope times MBYP's
    resistance times the 8.6 pF it charges, and is left 0.05 to 0.3 mV under ifp.

* **Repeat at 27 C, first attempt: lighter tap, bypass held past the search, later
  release.** Three changes, each tried first in scratch runs of seeds 2 and 5 with ideal
  elements:

  - CTAP is one 30 x 30 um unit (1.82 pF) and RTAP is 28 um long (6.7 kohm), so the tap
    keeps its time constant (12 ns against 13 ns) and the filter drops from 8.6 to 5.4 pF
    (0.45 us). The write-back's lag falls with it. Alone, this took seed 5 from -0.90 to
    -0.51 mV.
  - hold_b rises through a starved pull-up (MHSL, as MSL1) onto 0.1 pF (CHLD), so the
    bypass stays on 35 ns longer after done at tt (62 ns at ss_cold) and most of the
    comparator's reset kick drains into ifp first. This was sized on the ss_cold limit of
    vref_filter_after_search. A 0.2 pF capacitor gave 339 ns there.
  - RTIM is 161 um (161 kohm, RC 0.59 us), which starts the release 0.38 us after enable
    at tt instead of 0.34 us (bypass bench), once ifp has nearly settled.

  Seeds 5 and 2 read -0.37 and -0.27 mV with the tap and the later release alone, -0.37
  and -0.25 mV with the tap and a hold from an ideal 100 kohm and 1 pF alone, and -0.27
  and -0.18 mV with all three as built.

  Over the 20 seeds at tt (signoff sim of benches/trim_ends.toml with the write-back at
  27 C and 1.8 V only, circuit of commit 821bd3e) the repeat reads -0.28 to -0.13 mV, none
  outside 0.5 mV, and every write-back keeps its code. Both readings now sit above ifp by
  MBYP's own charge, +0.25 mV after the search and +0.12 to +0.15 mV in the write-back, so
  the search still reads slightly higher. The search's offset is -5.94 to +1.92 mV with
  codes 12 to 20. MHSL and CHLD are netlisted ahead of lm_trimdac and lm_comp, so every
  seed now draws a new mismatch set for those two leaves. Seeds 1, 8 and 9 found codes
  15, 19 and 18 (-4.94, -5.94 and -5.69 mV), and the same change built from an ideal
  resistor and capacitor, which keeps the old draws, finds 14, 18 and 17 as before
  (-0.17, -0.76 and -0.75 mV).

  The other rows at tt, ss_cold and ff_hot (signoff sim, schematic leaves):

  ==============================  ======================  ======================
  Figure                          Commit b859db8          Commit 821bd3e
  ==============================  ======================  ======================
  vref_filter_closed              0.47, 0.66, 0.34 us     0.51, 0.71, 0.38 us
  vref_filter_after_search        155, 220, 106 ns        191, 282, 127 ns
  comparator_kickback             -0.44, -0.13, -0.67 mV  -0.38, -0.09, -0.39 mV
  comp static trip offset         -0.44, -0.27, -0.74 mV  -1.26, -0.95, -1.86 mV
  wake_up                         0.37, 0.46, 0.27 us     0.42, 0.41, 0.34 us
  vref_settled (top)              +0.09, +0.26, 0.00 mV   -0.04, -0.02, -0.16 mV
  tia_stability, tt               59.2 deg                59.2 deg
  noise_figure, tt                17.25 dB                17.20 dB
  trim_loop_residual, tt          -0.965 mV               -0.965 mV
  Gain at 5 MHz (ifbw), tt        17.79 dB                17.91 dB
  if_bandwidth, tt                59.4 MHz                57.6 MHz
  powerdown_current, ff_hot       0.077 uA                0.077 uA
  ==============================  ======================  ======================

  Two figures moved against us. The lighter tap lets more of ifp's IF through to vref,
  so the gain at 5 MHz rises by 0.12 dB. The kick on 1.82 pF is larger than on the IF
  load at inp, so the comparator's trip with stiff inputs moves by about -0.8 mV at every
  corner, while the kick shift itself shrinks.
* **Write-back at -40 C and 1.62 V on sf off by up to -31 mV.** The first `make
  trim-process` (circuit of commit b859db8) held all 80 seeds within 5.5 mV after the
  search, and every write-back at ss, ff and fs within 9.3 mV. At sf, 10 of 20 seeds read
  -20.6 to -31.1 mV after the write-back at -40 C and 1.62 V. Seed 20 and the circuit
  without mismatch were rerun with ifp, vref and if_out saved to 3.5 us. The filter
  starts at vssa in power-down, and at that corner MBYP (W 4) was still charging it when
  the timer ended, so vref was left 20 to 25 mV under ifp and then crept up with about
  0.9 us. At the reading, vref sat 11.5 mV under ifp for seed 20 (6.3 mV without
  mismatch), and if_out minus vref reached -5.3 mV only 3.2 us after enable.

  =============================  =====================  =====================
  sf, -40 C, 1.62 V, at reading  vref minus ifp         if_out minus vref
  =============================  =====================  =====================
  no mismatch, MBYP W 4          -6.12 mV               -15.13 mV
  no mismatch, MBYP W 16         -0.38 mV               -1.39 mV
  no mismatch, W 16, 1 pF tap    -0.05 mV               -0.61 mV
  seed 20, MBYP W 4              -11.23 mV              -30.51 mV
  seed 20, W 16, 1 pF tap        -0.35 mV               -3.98 mV
  =============================  =====================  =====================

  MBYP is now W 16 (nf 4), beside the repeat fix above. `signoff sim` of the offset bench at sf
  over its 20 seeds with ends -40 C, 1.62 V and 85 C, 1.98 V then read -6.43 to +7.57 mV
  after the cold write-back and -10.23 to +1.65 mV after the hot one (that run had CHLD
  at 7 x 7 um, before the change below).
* **Bypass release after a search past 300 ns at sf_cold.** The wider MBYP and the
  starved hold pull-up with CHLD at 7 x 7 um released the bypass 322.8 ns after the
  search's hold at the crossing corner sf_cold (bypass bench over the crossing corners),
  against 300 ns. CHLD at 5 x 5 um gave 298.3 ns and at 3 x 3 um 280.8 ns, which is kept.
  vref_filter_closed reads at most 0.723 us there (ss_hot_lowv), against 0.75 us.

CI time
-------

* **CI over its 30 minute aim.** The offset bench's 20 seeds on the extracted core are
  most of the CPU time. Three measures were tried: merged extracted fingers (the
  LO-driven transients halved), write-backs 0.25 us shorter with KLU in the offset decks
  (the same offset within 1 nV, 10 % less CPU a run), and the three signoff
  configurations run side by side. With the model, logic, flow and two more faults
  added, the clean-clone run of commit 3218cb6 still took 54.0 minutes (306 CPU minutes)
  with other simulations sharing the machine. The ngspice statistics of one search showed
  where the time went: 91670 time points, 30 % of them rejected, and 72 % of the time in
  loading the device models, so the cost follows the device count. Looser tolerances
  were no answer (reltol 2e-3 moved a trimmed offset by 0.44 mV, and trtol and itl4 did
  not change the run at all). Three changes brought the clean-clone run to 25.1 minutes
  and 174 CPU minutes (commit 09bf773): each bit's sinks in lm_trimdac are one instance
  with mult (64 fewer devices in every transient with lm_top), the offset benches lost
  the kit buffers that drove only the logic's input bridges or the tester (42 devices),
  and the write-backs read 0.53 to 0.63 us after enable and end at 0.88 us.
* **CI over its aim again after the reference change.** Both offset readings now wait
  until the TIA's reference filter bypass has closed, so the search runs to 1.3 us and
  each write-back to 1.13 us. The offset bench's 20 seeds took 163 CPU minutes against
  110, and the clean-clone run of commit d32013d took 31.5 minutes and 221 CPU minutes.
* **Why trtol did nothing.** The earlier trial of trtol found no change because ngspice
  lowers trtol to 1 for the whole circuit whenever XSPICE devices are present, as its log
  says ("Reducing trtol to 1 for xspice 'A' devices"), and an option line can't raise it.
  The offset decks' logic and bridges are such devices, so every analog node was held to
  the tolerance meant for event timing, and 22 % of the time points were rejected. The
  ngspice variable xtrtol sets that value. On seed 20's write-back at 85 C and 1.98 V the
  offset against a 10 ps fixed-step run (1.159 mV) was:

  ============================  ========  ===========
  Setting                       Offset    CPU
  ============================  ========  ===========
  trtol 1, at most 39 ps        1.098 mV  127 s
  xtrtol 7, at most 39 ps       1.008 mV  73 s
  xtrtol 7, at most 29 ps       1.136 mV  69 s
  xtrtol 7, at most 19 ps       1.143 mV  103 s
  ============================  ========  ===========

  The offset benches now run with xtrtol 7 and at most 29 ps a step on a 25 ps output
  grid. The 20 seeds at tt (signoff sim, offset bench) took 68 CPU minutes against 163,
  with the trimmed offset at -3.02 to +2.28 mV, trim_temperature at -5.88 to +7.98 mV and
  the same code on every seed as before. The clean-clone run of commit a1549e6 took 18.9 minutes and
  126 CPU minutes.

Quad coupling
-------------

* **Swapped buses left 18 aF between the lines.** With the LO buses trading tracks in the
  middle of the quad's row, a first drawing put the gap on the inner tracks off the
  middle, and the extraction (signoff run signoff/core.toml) gave ifp 1.183 fF to lo_p_g
  and 1.201 fF to lo_n_g, ifn 1.187 and 1.169 fF. The gap is now centred on the row, and
  the extraction of commit 27a7e50 gives 1.192 and 1.192 fF on ifp and 1.178 and 1.178 fF
  on ifn.
