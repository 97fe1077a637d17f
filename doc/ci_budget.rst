CI time budget
==============

Every ngspice run is single-threaded, and ``signoff run`` starts the runs of the rows in their
order, eight at a time on this machine (8 cores, Intel Xeon at 2.0 GHz). With eight runs at once
each run takes about twice its time alone, so the minutes below, taken under that load, lie well
above the CPU time.

The clean-clone CI run of commit 156b702 stopped at CI's two hours: its spec check alone took
6462 s, against 5682 s for the same content on this machine (clean-clone run of 98cdad5), so the
CI machine was about 1.14 times slower. Two causes were found and changed.

- Every bench ran two to four times longer at ff_cold than at tt, because the kit's L=0.15 NMOS
  needs up to seven times the Newton iterations in a transient at -40 C (design notes). The clock
  generator's NMOS are now at L=0.18. A DC run at ff_cold then took 21 to 23 minutes with eight to
  nine runs sharing the cores, against 45 minutes before.
- The offset bench integrates 37 cycles a sample instead of 53, with 8-cycle windows (design notes).

The whole modulator still costs about 3 s of CPU a clock cycle at tt with the setting that follows
every comparator decision (latch step control, device bypass, gear). On 64 cycles of the sine deck
at tt that is 331 accepted and 131 rejected time points a cycle at 4.4 Newton iterations each
(load 58 %, factor 23 %, solve 6 % of the time, 2435 equations). Trapezoidal integration needs half
the iterations but decides wrongly (design notes), and device bypass, KLU against Sparse, a 50 ns
maximum step and a larger itl4 each changed the cost by a few percent or not at all.

.. list-table:: Runs of the previous clean-clone run (98cdad5) under load, and what changed
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run then, s
     - Since then
   * - tone (676 cycles, whole modulator)
     - 1
     - 3647
     - unchanged; the critical path of the spec check
   * - agree (266 cycles a run, whole modulator)
     - 12
     - 2739 (ff_cold), 1497 (others)
     - ff_cold about half
   * - offset (stage 1)
     - 30
     - 223
     - about 30 % less
   * - linearity
     - 4
     - 875 (ff_cold), 569
     - ff_cold shorter
   * - settling, settling_swing
     - 4 each
     - 876 (ff_cold), 283
     - ff_cold shorter
   * - resonator, and again for the planted fault
     - 8
     - 1227 (ff_cold), 377
     - ff_cold shorter
   * - startup
     - 4
     - 467 (ff_cold), 259
     - ff_cold shorter
   * - clkgen
     - 4
     - 366
     -
   * - comparator
     - 4
     - 130
     - about four minutes a run, steps of at most 0.5 ns
   * - power, loop1, loop2, noise, ota1_swing
     - 17
     - 266
     -

A list schedule of these run times in the rows' order on eight cores gives 5689 s for the spec
check of 98cdad5 (measured: 5682 s) and about 4600 s with the changes, with the sine as the
critical path (it starts about 900 s in and runs about an hour under load). The budget of 40
minutes for the whole run and 20 minutes for a single simulation is still missed: the sine alone
needs about 34 minutes of CPU alone, and the twelve DC runs about 165 CPU-minutes.
