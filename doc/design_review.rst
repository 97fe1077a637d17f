Design review
=============

The plan was reviewed before any design work by reading and hand calculation. Each case below
failed the plan as first written, and the plan was changed. The last column names the bench or
make target that covers the case now. A case whose part is not built yet says so, and the part is
on the pending list. A second reading of the plan against the specification added the cases C1 to
C3.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With ``vicm`` at VDD/4, a ``pfet_01v8`` input pair needs Vsg = 1.21 V at ss, 1.62 V,
       -40 C, which leaves the tail about 0 V.
     - serious
     - ``vicm`` comes from a replica of the input device in ``bm_bias``: VDD minus its Vsg minus
       0.25 V. The pair stays ``pfet_01v8`` with its well on its source.
     - ``loop1``, ``loop2`` and ``settling`` print the tail's Vsd minus Vdsat and the lowest
       summing-node voltage at every corner.
   * - R2
     - The input gate is below threshold at 0.9 V, ss, 1.62 V, -40 C (90 kOhm for a 20/0.15
       ``nfet_01v8``), so Cs1 settles to 66 to 89 % of its step.
     - serious
     - Every input, DAC and top-plate gate is sized at that point for at most 10 kOhm, with
       ``lvt`` devices.
     - ``make ron`` runs ``benches/switch_ron.sp`` at ss, 1.62 V, -40 C and records the result;
       ``linearity`` runs at ss_cold.
   * - R3
     - OTA1 must slew the whole 1.41 pC packet per side, which takes 217 to 283 ns at 6.5 uA.
     - serious
     - OTA1 tail current of at least 24 uA, settling time constant of at most 35 ns at ss_hot.
     - ``settling`` with both signs of the largest packet at every corner; ``make corners``
       repeats it with ``ibias`` 10 % low and records it.
   * - R4
     - The offset budget used half the kit's mismatch; a 100 um2 pair alone gives 0.83 mV, and a
       30-sample sigma spreads by 13 %.
     - serious
     - Pair gate area of at least 300 um2 per device and a 0.65 mV budget.
     - ``offset`` with 30 samples in CI; ``make mismatch`` runs 200 samples of the pair alone
       and records them.
   * - R5
     - A 5 fF resonator capacitor is below the smallest MIM, which puts g at 0.00085 to 0.0010
       and costs 3.5 dB of SQNR. The stated window for g was also too wide.
     - serious
     - Cr is 4.4 fF, first the kit's MOM capacitor and now a 1.33 um square MIM capacitor drawn
       below the generator's 2 um (design notes, Drawn core), for g of 0.00032 to 0.00043 on the
       extracted core. The window is 0.0002 to 0.0006.
     - ``resonator`` measures the signed g on the transistors at every corner (row
       ``resonator_strength``). The sweep of g in ``make sndr`` comes with the model, which is
       not built yet.
   * - R6
     - The loop and noise benches have nodes with no DC path in the phase 2 connection, so
       ``.op`` puts them where leakage does.
     - serious
     - These benches run the clocked circuit to the end of phase 2 first and hold each such node
       at the value reached there through a bench-only 1 TOhm resistor.
     - ``loop1``, ``loop2`` and ``noise`` at every corner, printing the input common mode and
       the saturation margins.
   * - R7
     - Shorting each Ci during reset ties the OTA inputs to ``vocm``, out of the pair's range,
       and drops the common-mode charge of Ci.
     - moderate
     - During reset the two inputs of each OTA are shorted together, and so are its two
       outputs.
     - ``agree`` prints each OTA's input common mode during reset and its range over every
       phase 2 after release.
   * - R8
     - v = sign(x2) is 0 at x2 = 0, which freezes a noise-free model at zero input.
     - moderate
     - v = +1 when x2 >= 0, otherwise -1.
     - The model bench, with the model, which is not built yet.
   * - R9
     - A 22-bit word wraps at positive full scale after sinc3 by 128.
     - moderate
     - A 24-bit word, full scale +/-2^21.
     - The decimator bench, with the decimator, which is not built yet.
   * - R10
     - The CPU budget left out the tolerance of the linearity bench, the block runs of the model
       and a machine with 2 cores.
     - moderate
     - At most 0.6 s CPU per cycle for the whole modulator at typical, the nine linearity inputs
       in one transient, the three agreement inputs in one command, faults aimed at short
       benches, 160 CPU-minutes in all.
     - ``doc/ci_budget.rst`` records each bench's CPU time from the CI run.
   * - C1
     - No bench measured the resonator on the circuit. With Cr wired straight instead of crossed,
       stage 1 adds g x2, the in-band shaping becomes w^2 + g/2 and the SQNR falls by about 4.6 dB,
       while every other row passes; 2 fF of wiring across Cr would also go unseen.
     - serious
     - The ``resonator`` bench holds x2 at +0.5 V and then -0.5 V differential and measures the
       signed change of x1 per cycle, giving g on the transistors at every corner.
     - row ``resonator_strength`` (0.0002 to 0.0006) at every corner, and the planted fault
       ``resonator_straight``, which the row must catch. The model takes this g when it is built.
   * - C2
     - The plan names only a 2 kHz tone for the SNDR row. Its third harmonic falls out of band, so
       the row would miss the cubic leak of the resonator (about 19 uVrms of third harmonic for a
       250 Hz tone at 0.42 Vrms), which takes a slow bridge signal to about 83 dB.
     - serious
     - The model bench is to run a coherent tone near 250 Hz, count every harmonic up to 4 kHz as
       distortion, and choose g from that sweep.
     - The model, which is not built yet; the rule stands in its pending entry.
   * - C3
     - A reset from power-up never set the common-mode charge of Ci1. The summing nodes started far
       above ``vicm`` with the pair off, and only charge sharing with Cs1 (about 14 to 17 % a cycle)
       brought them back, so the first integrations after release were wrong.
     - serious
     - The stage 1 DAC keeps switching in phase 2 during reset with a fixed code, the summing nodes
       of both stages are tied to ``vicm`` during reset, and ``rst`` must be held for at least 32
       cycles from power-up. The whole-circuit runs showed the case: the first steps after release
       were 0.07 to 0.15 V short before the tie and 0.1997 V of 0.2 V after it.
     - ``startup`` prints the OTA1 input common mode against ``vicm`` with ``rst`` high (row
       ``reset_input_cm``), ``agree`` prints both OTAs' input common mode during reset and after
       release.

Review of the first transistor cut
----------------------------------

The first transistor cut was read again, cell by cell and bench by bench, with short runs. Each case
below failed, or could fail, as built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With ``method=gear`` and steps near 1 ns the StrongARM regeneration is damped numerically:
       below about 1 mV the latch sat balanced through phase 1 and resolved by a race after the
       falling clk edge, and whole-modulator runs decided some cycles against the sign of x2.
     - serious
     - The comparator bench and every whole-modulator bench resolve each rising edge of the
       comparator clock with short steps (a bench-only source that follows the clock) and keep the
       steps near 0.3 ns from the rising clk edge until then, where longer steps let the set-reset
       latch jump to its other state (design notes). Every held input from 1 mV down to 10 uV is
       decided right at every corner, with and without device bypass. The sine runs without bypass;
       the DC, start-up and power runs use bypass. In 85 cycles at tt with the ``rsts`` glitch
       filter taken out, ``rsts`` did not spike; the filter stays until a corner shows whether the
       spike has a cause in the circuit. The DAC code latch stays on its own merit: the DAC and the
       decimator take one bit by construction.
     - ``comparator`` rows ``comparator_decisions``, ``comparator_late_changes`` and
       ``comparator_unclocked_changes`` at every corner; ``tone`` and ``agree`` print
       ``late_changes`` and ``unclocked_changes`` (rows ``tone_late_changes``,
       ``tone_unclocked_changes``, ``modulator_late_changes``, ``modulator_unclocked_changes``).
   * - V2
     - Off ``lvt`` switches on the summing node (top-plate vicm and reset switches) see a positive
       Vgs in the summing-node dip (-0.33 V at ss_cold) and pass charge that is odd in the input.
     - serious
     - The refn DAC gates are now 1/0.3 and 1/0.7, which slows the fall of the bottom plate, and
       the summing node stays at -0.236 V or above at the four corners. The off switches pass at
       most 0.94 aC a packet (ss_hot), about 0.6 uV at the input, so they keep their lvt devices.
       The ss_cold nonlinearity comes from the wiring on the CMFB nodes of the drawn OTA1 instead
       (design notes).
     - ``settling`` prints the lowest summing node (row ``summing_node_low``) and the charge of
       the off switches (``off_charge_ac``) at every corner.
   * - V3
     - The row on the OTA1 input common mode measured a closed reset switch and could not fail.
     - serious
     - ``startup`` now takes the common mode at the ends of the first eight phase 2 after the
       release, against ``vicm``.
     - row ``release_input_cm`` at every corner.
   * - V4
     - Offset sigma 1.30 mV against 1.0: the OTA1 sinks run near the pair's gm.
     - serious
     - Open after three attempts, each in the design notes. Degenerated loads gave 0.595 mV but
       raised the ss_cold nonlinearity, and are not taken.
     - ``offset`` with 30 samples at tt (row ``offset_sigma``, pending).
   * - V5
     - The nonlinearity inputs alternated in sign, so an odd error alternated too, and the
       numerical floor was unproven.
     - serious
     - Inputs in rising order, each integrated alone after a reset cycle, at reltol 1e-6, with
       phase sources that copy ``bm_clkgen``'s edges at the corner and a start from the settled
       common-mode state. Zero input repeats within 0.1 uV of x1.
     - ``linearity`` at every corner, with its common-mode drift; the run at 1e-7 is still to
       be recorded.
   * - V6
     - phi1eb led phi1e and phi1 led phi1b by one inverter (141 to 245 ps), so half the dummies
       switched before their main device opened.
     - serious
     - Every complementary pair comes from one node through an inverter and a pass gate of equal
       delay. The worst skew is 5.9 to 9.7 ps, and the nonlinearity fell from 40.0 to 2.3 uV at
       tt and from 80.3 to 23.4 uV at ss_cold.
     - ``clkgen`` rows ``clock_skew`` (15 ps, half the fastest loaded edge), ``clock_gap``,
       ``clock_early`` and ``clock_edge`` at every corner.
   * - V7
     - The tone run had 10.35 mV of offset and a second harmonic at -46 dBc, far above the ideal
       loop through the same measurement (0.25 to 0.48 mVrms residual, offset below 0.03 mV,
       second harmonic below 0.09 mV at eight start states).
     - serious
     - The offset and the second harmonic came from the simulator: before the comparator clock
       rose, steps of up to 1.7 ns let the set-reset latch jump to the next decision while the late
       phi2 still held the DAC switches closed, always from high to low (design notes). With short
       steps from the rising clk edge to the comparator clock, the sine at tt reads 0.21 mVrms of
       residual, 0.0005 mV of offset and 0.062 mV of second harmonic without bypass, and 0.33 mVrms,
       0.030 mV and 0.066 mV with it (schematic). The x1 common mode that moves with the signal
       was not examined further.
     - rows ``tone_distortion_offset`` (1 mV), ``tone_distortion_second_harmonic`` (0.2 mV),
       ``tone_distortion_late_residual`` (1.0 mVrms) and ``tone_unclocked_changes`` at tt.
   * - V8
     - ``.ci/run`` did not call the README's test command.
     - moderate
     - ``.ci/run`` runs ``make check``, which fails on a failed test or SIGNOFF FAIL.
     - CI.
   * - V9
     - The loop benches centre the CMFB hold on ``vocm``, so the output common mode they printed
       was forced.
     - moderate
     - ``loop1`` and ``loop2`` print the clocked output common mode and its error against
       ``vocm`` before the hold, and the held one after it.
     - ``loop1``, ``loop2`` at every corner.
   * - V10
     - OTA1 swings near its rails at -0.8 FS and ss_cold, where no row holds its gain.
     - serious
     - Ci1 is seven Cs1 units and Cs2a 212 fF, so x1 settles within +/-0.49 V at 0.8 FS. Held at
       +/-0.6 V, OTA1 gives 70.7 dB at ss_hot, its worst corner. Held at +/-0.9 V with five units
       it gave 44.7 dB there, because the output cascodes left saturation.
     - ``ota1_swing`` row ``ota1_swing_gain`` (66 dB) and ``settling_swing`` row
       ``settling_residual_swing`` (0.05 %) on a packet that ends at x1 near +/-0.6 V, at every
       corner.

Review of the drawn core
------------------------

The drawn and extracted first integrator was read again cell by cell and bench by bench, with short
runs of the stage 1 fixture from its rails and a profile of the whole modulator's CPU. Each case
below failed, or could fail, as built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The stage 1 fixture ran ``bm_clkgen`` with the default trapezoidal integration and 20 ns
       steps. With ``rst`` held high (ss_hot), one 1.3 ns step flipped the synchroniser's master
       node, ``rsts`` fell for a cycle and x1 integrated a packet of 143 mV. A flip inside an offset
       window spoils that sample without a trace.
     - serious
     - Every deck that holds ``bm_clkgen`` includes ``benches/solver.spice`` (gear, KLU, the latch
       step control), and the fixture decks run without device bypass, which lost a third of a
       1 mV input's charge (design notes). The ``rsts`` glitch filter hid spikes of the same kind and
       had no cause in the circuit, so it went with the second flop, whose metastability margin a
       1 MHz clock does not need.
     - rows ``offset_reset_edges`` (every sample) and ``resonator_reset_edges`` at 0;
       ``settling`` and ``settling_swing`` refuse a release away from its cycle; ``linearity``
       refuses any ``rsts`` edge but the ones it asks for.
   * - W2
     - ``linearity.tcl`` started its final deck from settled values that it never checked, and
       printed 82.4 uV at ss_hot and reltol 1e-7 from a start with both OTA1 outputs at 1.618 V.
       From both rails the fixture comes back to the clocked common mode within 10 to 15 cycles, so
       the start was the bench's.
     - serious
     - The bench fails when ``rsts`` falls in the settling run, when x1p and x1n settle or start
       more than 1 mV apart, when the settled x1 common mode lies more than 100 mV from ``vocm``
       (the clocked error was 23 to 54 mV over the corners, 11 to 15 mV since W4), when a log shows a transient operating
       point, and when ``rsts`` switches anywhere but at the release and the assertion it asks for.
     - ``linearity`` at every corner; the record at reltol 1e-7 in
       ``doc/records/linearity_tolerance.txt``.
   * - W3
     - Offset sigma 1.29 mV: the OTA1 sinks give 0.93 mV of 1.23 mV computed, the sources
       0.64 mV and the pair 0.48 mV.
     - serious
     - The table is in the design notes (Offset shares of the OTA1 loads), made by
       ``make offsetshares``. The loads went to twice their length at the same W/L (sinks 120/4 a
       side, sources 80/4) with bias references of their own, and the offset fell to 0.612 mV over
       30 samples (Offset, fourth attempt).
     - ``offset`` (row ``offset_sigma``).
   * - W4
     - With the switched-capacitor CMFB the OTA1 output common-mode error is cmfb - vbn at
       equilibrium, with no loop gain: the sinks ran at 0.647 uA/um and the vbn diode at
       0.50 uA/um, 28 mV clocked at tt.
     - moderate
     - A replica of the sinks at their length and current density is the CMFB reference of OTA1:
       10.8 to 15.0 mV clocked over the corners (loop1, extracted core). OTA2 keeps vbn and reads
       39.0 to 48.0 mV, on the pending list.
     - rows ``ota1_cm_error`` and ``ota2_cm_error`` (25 mV) at every corner.
   * - W5
     - The landing CI took 5413 s of 7200 s before the model and the decimator's flow, and the sine
       alone ran 51 minutes with the other runs beside it.
     - moderate
     - A larger truncation tolerance decided cycles against x2 at tt and ff_cold in every form tried
       (design notes), so the decks keep the default. The synchroniser lost a flop (7.4 % less CPU a
       cycle), and the sine starts from its operating point with 8 cycles of reset like the DC runs.
       Shorter offset and resonator windows moved their figures by more than a tenth of the margin
       and were refused. The whole-circuit runs now print their decisions against x2.
     - rows ``tone_wrong_decisions`` and ``modulator_wrong_decisions`` at 0; the CPU of every run
       in ``doc/ci_budget.rst``. The budget itself is on the pending list.
   * - W6
     - On a fresh clone ``make typ`` stopped at once, because nothing built ``build/layout``
       before the benches that simulate the drawn core.
     - serious
     - ``make typ``, ``corners``, ``crossed``, ``mismatch`` and ``bits`` depend on the drawn GDS
       files, which are built from ``layout/core.tcl`` when missing or older.
     - ``tests/test_make.py`` dry-runs those rules on a copy of the tracked files.
   * - W7
     - The OTA1 sinks set the in-band 1/f noise: 19.7 uVrms across Cs1 from 1 Hz to 4 kHz at tt,
       85 C, more than the thermal 14.0 uVrms, which takes the expected SNDR from about 86 to
       about 85 dB.
     - serious
     - The noise bench prints the 1/f noise in band, over the SNDR record's band, its density and
       its corner frequency. The model carries the 1/f term of the first integrator and prints the
       peak SNDR with and without it. The load resize of W3 lowered the model's 1/f density at tt
       from 7.23 to 3.90 uV/sqrt(Hz).
     - ``noise`` (stretch row ``noise_flicker_stretch``); ``model`` (row ``sndr_peak`` with the
       1/f term); fault ``sinks_short``.
