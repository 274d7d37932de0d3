LaunchMix datasheet
===================

LaunchMix is a 2.45 GHz CMOS micromixer downconverter, an analog hard macro on SKY130
for a duty-cycled Doppler presence sensor. It takes a single-ended RF input matched to
50 ohm without a matching network, mixes it with a differential LO, and drives a low IF
(5 MHz nominal) into a 10 kohm || 5 pF load. A 5-bit trim DAC nulls the IF offset. The
code is found once in production by an on-chip successive-approximation search, read out
on a scan pin, and written back at every wake-up.

The input stage follows the micromixer of "Monolithic Broadband Gilbert Micromixer With
an Integrated Marchand Balun Using Standard Silicon IC Process" (Section III), ported to
1.8 V CMOS: a common-source device with a diode mirror and a common-gate device whose
transconductances set the input match, an NMOS Gilbert quad, a PMOS mirror that folds
both quad outputs into one node, and a resistive-feedback TIA.

Every figure below names the run that made it and says whether it comes from the
schematic, from the extracted core (lm_rfstage, lm_quad and lm_mirror extracted from
their layouts inside the schematic macro) or from the real-number model.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Pin
     - Direction
     - Domain
     - Function
   * - rf_in
     - input
     - vdda
     - RF input, 2.35 to 2.55 GHz, matched to 50 ohm, AC coupled on chip
   * - lo_p, lo_n
     - input
     - vdda
     - Differential LO from the balun, 200 ohm termination on chip, AC coupled
   * - if_out
     - output
     - vdda
     - IF output, DC level near vref (see Electrical characteristics)
   * - pd
     - input
     - vddd
     - Power-down, active high. An absent vddd also powers the macro down.
   * - clk
     - input
     - vddd
     - Trim and scan clock, 40 MHz
   * - rst_n
     - input
     - vddd
     - Asynchronous reset, active low. Sets the trim code to 10000 and every output low.
   * - start
     - input
     - vddd
     - Starts a trim search on its rising edge, sampled on clk
   * - done
     - output
     - vddd
     - High from the end of a search until the next start or reset
   * - scan_en
     - input
     - vddd
     - Scan enable. The first clock captures the code, later clocks shift it out, MSB first.
   * - scan_load
     - input
     - vddd
     - With scan_en, shifts scan_in into the scan register and writes it to the code register on the first clock after scan_en falls
   * - scan_in
     - input
     - vddd
     - Scan data in
   * - scan_out
     - output
     - vddd
     - Scan data out, MSB first
   * - vdda, vssa
     - supply
     -
     - Analog supply and ground
   * - vddd
     - supply
     -
     - Supply of the trim logic and its code register

Every vddd-domain input is sampled on the rising edge of clk and must meet the setup and
hold times of the sky130_fd_sc_hd flip-flops at clk. rst_n is asserted asynchronously. It
must be released while clk is stopped or at least 10 ns before a rising edge of clk,
because the macro holds no reset synchroniser.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Quantity
     - Value
     - Note
   * - Supplies vdda, vddd
     - 1.62 to 1.98 V
     - vddd may be off while pd is high
   * - Temperature
     - -40 to 85 C
     -
   * - RF input
     - 2.35 to 2.55 GHz, -40 dBm nominal from 50 ohm
     - 3.162 mV peak across a matched input at -40 dBm
   * - LO
     - 2.445 GHz, +3 dBm from 50 ohm through a balun to lo_p and lo_n
     - see LO drive
   * - IF load
     - 10 kohm in parallel with 5 pF to vssa
     -
   * - Trim clock
     - 40 MHz
     - 50 % duty cycle in every testbench

LO drive
~~~~~~~~

We state the LO at +3 dBm from a 50 ohm source into a Marchand balun. The benches model
the balun as one primary coupled (k 0.9) to two secondary halves, with inductor Q of 15
at the LO and 0.5 dB of loss, transforming 50 ohm to the 200 ohm differential
termination in the macro. This drive gives 0.36 to 0.41 V peak on each quad gate over
tt, ss_cold and ff_hot (conv, extracted core, CI run of commit d32013d). The gain with
0 dBm of LO stays within 0.22 dB of its value at +3 dBm at every crossing corner
(doc/records/crossings.md, circuit of commit d32013d). In
the LO-drive record (doc/records/lo_drive.md) the transistor gain stays within 1 dB of
its +3 dBm value down to -3 dBm of LO at tt, ss_cold and ff_hot.

Production trim
---------------

The trim is found once per part, at 27 C and 1.8 V, with the RF input off (terminated in
50 ohm) and the LO running at its stated drive. The sequence below is the one the top
and offset testbenches drive, at a 40 MHz clock.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Step
     - Action
     - Clocks
     - Time from enable
   * - 1
     - rst_n low for at least one clock with pd high. The code register reads 10000.
     - 1 or more
     - before enable
   * - 2
     - pd low (enable), with the LO running. Wait for the bias and the TIA to settle.
     - 22
     - 0 to 0.54 us
   * - 3
     - start high for one clock. The search sets each bit from the MSB, waits one clock,
       strobes the comparator for one clock and keeps or clears the bit.
     - 1 + 10
     - 0.54 to 0.82 us
   * - 4
     - done rises. scan_en high for six clocks with scan_load low. The first clock captures
       the code, the next five shift it out on scan_out, MSB first.
     - 6
     - 0.84 to 0.99 us
   * - 5
     - The tester stores the 5-bit code for the part.
     -
     -

The whole step takes about 1.0 us from enable, or 40 clocks. Reading the code never
changes it. A start while a search runs is ignored, and pd during a search abandons it
and restores the code held before it.

The TIA's reference vref is ifp, the mirror diode, seen through a 0.5 MHz filter. Its
bypass conducts from enable until the filter's own timer opens it, and again while the
search runs, since half holds it. So the reference follows each step of the search, and
the comparator strobes against the OTA's own reference. The bypass is off 0.39 us
(ff_hot) to 0.72 us (ss_cold) after enable, and 127 to 248 ns after done (bypass, CI run
of commit 79e16f4). The testbenches read the trimmed offset 0.35 us after done, and a
write-back repeats it within 0.24 mV at 27 C and 1.8 V (make trim-ends). While the bypass conducts, the gain is 3 to 5 dB higher,
because ifn then follows ifp at the IF. The LO must run from enable, so that the filter
starts at the mixing level of ifp, which lies about 17 mV under its level with the LO
stopped.

Write-back at power-up
~~~~~~~~~~~~~~~~~~~~~~

The code register lives on vddd and keeps its code through pd. After vddd itself was
off, the stored code is written back before enable:

* With pd high and the LO stopped if wanted, raise scan_en for six clocks and scan_load
  for seven, and present the code on scan_in MSB first, one bit around each of the
  second to sixth rising clock edges.
* The code register takes the shifted word on the first clock after scan_en falls, while
  scan_load is still high. This takes 175 ns at 40 MHz.
* Lower pd with the LO running. The gain is within 1 dB of final within 0.565 us (wake,
  extracted core, ss_cold, CI run of commit 79e16f4), and the offset has settled once the
  reference filter's bypass is off, 0.72 us after enable at ss_cold (bypass).

Power-down
----------

pd high, or vddd absent, turns off every analog branch: the bias core is cut at its
resistor, PMOS gates go to vdda, and the quad gates and vlo_cm go to vssa. The supply
current is then 0.077 uA with pd high and with vddd absent at ff_hot, for one state of
lm_comp's output latch (pdown, CI run of commit e88b876; see Electrical
characteristics). The LO should be stopped while the macro is powered down. The code
register and the scan path stay on vddd.

Electrical characteristics
--------------------------

The figures come from the whole ``signoff run signoff/launchmix.toml`` of commit
e88b876 in a clean clone (the CI run of that commit), except the rows on wake-up, the
offset, the trim code and the DAC step, which come from the CI run of commit 79e16f4, and
the rows marked make trim-process, recorded on the same circuit. They are at tt (27 C, 1.8 V), ss_cold
(-40 C, 1.62 V) and ff_hot (85 C, 1.98 V). Min and max are over those three corners, or
over the 20 fixed mismatch seeds at tt where a row has seeds, and typ is tt. Extracted
means lm_rfstage, lm_quad and lm_mirror extracted from their layouts inside the
schematic macro. RF at -40 dBm and 2.45 GHz, LO at +3 dBm and 2.445 GHz, IF load
10 kohm || 5 pF, unless stated.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 8 14 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source (bench)
   * - Conversion gain at 5 MHz IF
     - 17.30
     - 17.78
     - 17.85
     - dB
     - at least 6
     - extracted (conv)
   * - Conversion gain after the production trim sequence
     - 17.39
     - 17.79
     - 17.84
     - dB
     - at least 6
     - extracted (top)
   * - Conversion gain, model
     - 17.28
     - 17.63
     - 17.86
     - dB
     -
     - model (model)
   * - Model minus transistors, gain
     - -0.15
     - -0.15
     - +0.01
     - dB
     - within 1
     - model (model)
   * - IF -3 dB bandwidth
     - 34.2
     - 59.4
     - 96.7
     - MHz
     - at least 20
     - extracted (ifbw)
   * - Input return loss, 2.35 to 2.55 GHz, worst point
     - -12.16
     - -12.16
     - -10.87
     - dB
     - at most -9
     - extracted (s11)
   * - Input capacitance at 2.45 GHz
     - 629
     - 641
     - 691
     - fF
     -
     - extracted (s11)
   * - Time from enable to gain within 1 dB of final
     - 0.385
     - 0.47
     - 0.565
     - us
     - at most 2
     - extracted (wake)
   * - IF output DC level
     - 0.98
     - 1.33
     - 1.65
     - V
     -
     - extracted (conv)
   * - Trim code found without mismatch
     - 16
     - 16
     - 16
     -
     -
     - extracted (top)
   * - IF offset after trim, 20 seeds
     - -5.48
     -
     - +2.09
     - mV
     - within 20
     - extracted (offset)
   * - IF offset before trim, 20 seeds (sigma 12.5)
     - -21.1
     -
     - +20.6
     - mV
     -
     - extracted (offset)
   * - Trim code found, 20 seeds
     - 12
     -
     - 20
     -
     -
     - extracted (offset)
   * - IF offset after write-back at -40 C, 1.62 V and 85 C, 1.98 V
     - -9.55
     -
     - +7.10
     - mV
     - within 20
     - extracted (offset)
   * - IF offset after trim, 20 seeds at each of ss, ff, sf and fs, 27 C
     - -7.53
     -
     - +3.86
     - mV
     - within 20
     - extracted (make trim-process)
   * - IF offset before trim, same 80 seeds
     - -24.6
     -
     - +25.0
     - mV
     -
     - extracted (make trim-process)
   * - Trim code found, same 80 seeds
     - 11
     -
     - 22
     -
     -
     - extracted (make trim-process)
   * - IF offset after write-back of the same 80 seeds at -40 C, 1.62 V and 85 C, 1.98 V
     - -10.80
     -
     - +10.27
     - mV
     - within 20
     - extracted (make trim-process)
   * - Trim DAC step from code 16 to 17, LO running (designed 5 mV)
     - 4.86
     - 4.98
     - 5.12
     - mV
     -
     - extracted (dac_step)
   * - Input IP3, two tones at -30 dBm each (25 and 35 MHz IF)
     -
     - -3.2
     -
     - dBm
     - at least -10 (stretch)
     - extracted (iip3)
   * - Input IP2, difference tone at 10 MHz IF
     -
     - -1.5
     -
     - dBm
     -
     - extracted (iip3)
   * - Input 1 dB compression
     - -16.9
     - -13.1
     - -13.1
     - dBm
     -
     - extracted (conv points of the power-sweep record)
   * - DSB noise figure, estimate from .noise
     -
     - 17.25
     -
     - dB
     - at most 15 (stretch, missed)
     - extracted (noise)
   * - Supply current, enabled (vdda)
     - 2.36
     - 3.50
     - 4.91
     - mA
     - at most 8 at tt
     - extracted (conv)
   * - Supply current, powered down, ff_hot, one state of lm_comp's latch (worse of pd high and vddd absent)
     -
     -
     - 0.077
     - uA
     - at most 5
     - extracted (pdown)
   * - TIA loop phase margin
     - 56.8
     - 59.2
     - 60.2
     - deg
     - at least 45
     - extracted mirror (tia_loop)
   * - Bias start-up, enable and supply ramp
     - 0.25
     - 0.27
     - 0.29
     - us
     - at most 1
     - schematic (startup)

The powered-down supply current is given for one state of lm_comp's SR latch. The latch
stays on vdda and keeps its last decision through pd, the last strobe of a search or the
state power-up left, and its other state draws more.

The IF output sits near the TIA's vref, which is the mirror diode's level and follows
vdda less a PMOS source-gate voltage, so its DC level moves by 0.7 V over the corners.
The output has about 0.13 V of headroom to vdda at tt and 0.08 V at ff_hot (model
bench, CI run of commit d32013d), which is where the output compresses first. IIP2 was not a design target, and the source of the difference tone
at the IF has not been analysed.

Curves
------

Each plot is made by ``make datasheet-plots`` (python/launchmix/datasheet_plots.py) from
the run named in its title.

.. image:: plots/gain_if.png
.. image:: plots/gain_power.png
.. image:: plots/s11.png
.. image:: plots/offset_trim.png

Gain against RF power comes from doc/records/power_sweep.md (``make records`` on the
circuit of commit d32013d), where lm_model is compared with conv on the extracted core at
-40 to -10 dBm. The model bench fits the quad side current to the transistors'
compression at -15 dBm, and the model then agrees within 0.47 dB at every power of the
sweep. Its P1dB lies within 0.9 dB of the transistors' (-13.1, -15.2 and -16.9 dBm at tt,
ss_cold and ff_hot). At tt and ff_hot the fit keeps the side current of the front run,
because lm_model already compresses a little more than conv at -15 dBm there.

Drawn core
----------

.. image:: plots/lm_rfstage.png
.. image:: plots/lm_quad.png
.. image:: plots/lm_mirror.png

lm_rfstage (144.4 x 100.1 um), lm_quad (34.2 x 10.5 um) and lm_mirror (53.6 x 42.1 um)
are drawn in Magic by layout/lm_core.tcl, DRC clean in KLayout's deck and Magic's full
rules and LVS matched (``signoff run signoff/core.toml``). The quad's four switches sit in
an A B B A row of isolated p-wells in one deep n-well. The trim controller is placed and
routed by the stock OpenROAD flow on sky130hd (65.6 x 65.6 um, 173 cells, no routing
violations, setup slack 9.1 ns and hold slack 0.20 ns at the fast corner with a 5 %
derate, flow bench of the CI run of commit d32013d).
