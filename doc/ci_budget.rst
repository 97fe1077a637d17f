CI time budget
==============

Every ngspice run is single-threaded. The whole modulator costs about 3.3 s of CPU a clock cycle
at tt with the setting that follows every comparator decision (latch step control with device
bypass, design notes), and about 5.7 s without bypass. As a measure of the machine, the power bench
(48 clock cycles of the whole modulator, gear with bypass and KLU, no step control) took 112 s of
CPU on a core of this machine (8 cores), and 132 s without KLU.

The minutes below are wall times of single runs of ``signoff sim`` in this session, with eight to
fifteen other simulations sharing the eight cores, so they lie well above the CPU time. The whole
clean-clone ``bash .ci/run`` of the final commit had not finished when this was written; the one
before it (commit 95c7e6c) took 4488 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run, minutes
   * - tone (676 cycles, whole modulator, latch step control, bypass)
     - 1
     - 45 (schematic); 59 without bypass
   * - agree (266 cycles a run, whole modulator, latch step control, bypass)
     - 12
     - about 30
   * - offset (stage 1, 30 samples)
     - 30
     - about 6
   * - linearity (settled state, edges, nine inputs at reltol 1e-6, extracted core)
     - 4
     - 15
   * - settling (extracted core)
     - 4
     - 9
   * - settling_swing
     - 4
     - 8
   * - startup (whole modulator, 50 us, latch step control, bypass)
     - 4
     - about 12
   * - clkgen
     - 4
     - 6
   * - resonator, and again for the planted fault
     - 8
     - 4
   * - comparator
     - 4
     - 3
   * - power (latch step control, bypass)
     - 1
     - about 5
   * - loop1, loop2, noise, pair, ota1_swing
     - 17
     - 1
   * - signoff/core.toml: layout, DRC, LVS, extraction, ota1_gain, sc1_ron and the layout fault
     - 1
     - about 5

The budget is missed. The sine alone needs about 37 minutes of CPU with bypass (676 cycles at
3.3 s), against the 20 minutes we allow a single run, and the twelve DC runs about 150 minutes of
CPU in all, so the whole run cannot come under 40 minutes on eight cores. The per-cycle cost is set
by some 420 BSIM4 devices at about five Newton iterations a time point and some 330 time points a
cycle, of which the clock generator's edges and the comparator's decision take about half; the
plan's 0.6 s a cycle assumed a tenth of that. A cheaper step control for the latch did not come
out of this session: resolving the latch only in the window before the comparator clock costs
nothing extra, but the edge of the comparator clock itself still needs its 40 short steps.
