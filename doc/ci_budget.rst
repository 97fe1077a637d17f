CI time budget
==============

Every ngspice run is single-threaded. The figures below are wall times of single runs, taken from
the file times of one ``bash .ci/run`` on a clean clone of commit d6c62eb on this machine (8 cores),
where ``signoff`` ran eight jobs at a time and up to four other simulations shared the cores, so they
lie well above the CPU time. The DC runs stopped at parsing in that run (design notes), so their line
comes from ``signoff sim signoff/modulator.toml agree`` at the four corners, twelve jobs at once. The settling_swing and ota1_swing lines come from
``signoff sim`` at the four corners, two jobs at a time, since those benches are newer than that run.
As a measure of the machine, the power bench (48 clock cycles of the whole modulator, gear with bypass, no KLU) took
132 s of CPU on an idle core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - Longest run, minutes
   * - tone (676 cycles, whole modulator, latch step control)
     - 1
     - 61
     - 61
   * - agree (290 cycles a run, whole modulator, gear with bypass)
     - 12
     - about 330, with fourteen runs on eight cores
     - about 30
   * - offset (stage 1, 30 samples)
     - 30
     - 121.8
     - 5.7
   * - linearity (settled state, edges, nine inputs at reltol 1e-6)
     - 4
     - 47.7
     - 17.1
   * - settling
     - 4
     - 25.3
     - 16.1
   * - startup (whole modulator, 50 us)
     - 4
     - 25.3
     - 9.4
   * - clkgen
     - 4
     - 24.4
     - 6.3
   * - resonator, and again for the planted fault
     - 8
     - about 20
     - 3.5
   * - comparator
     - 4
     - 7.1
     - 2.6
   * - loop1, loop2, noise
     - 12
     - 7.3
     - 0.8
   * - settling_swing (signoff sim, two jobs)
     - 4
     - 17.2
     - 8.0
   * - ota1_swing (signoff sim, two jobs)
     - 4
     - under 0.1
     - under 0.1
   * - power
     - 1
     - 5.7
     - 5.7

The budget is missed. The sine is the longest single run, at about 65 minutes of CPU (5.7 s a
clock cycle against the plan's 0.6 s), because it resolves every comparator decision with short steps
(design notes). ``signoff`` starts it after the rows that the specification lists before it, about
20 minutes into the run, so the whole clean-clone run takes about 90 minutes on this machine against
the 40 minutes we aim for, and a single run is over the 20 minutes we aim for. The twelve DC runs at
gear with bypass take about 2.3 s of CPU a cycle. What would bring the sine down (a cheaper way to
resolve the latch, fewer devices switching in the clock generator) is open.
