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

The whole clean-clone ``bash .ci/run`` of commit 41a3a42 (empty HOME) took 70.5 minutes on this
machine: building and the core configuration about 5 minutes, the spec check of
``signoff/modulator.toml`` 3846 s (5682 s for 98cdad5) and its fault check 317 s. At the 1.14
times of the last CI machine that is about 80 minutes against CI's 120.

.. list-table:: Runs of the clean-clone run of 41a3a42, with up to eight at once
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run, s
     - All runs, s
   * - tone (676 cycles, whole modulator)
     - 1
     - 3058
     - 3058
   * - agree (266 cycles a run, whole modulator)
     - 12
     - 1401 (ff_cold)
     - 15220
   * - offset (stage 1, 37 cycles a sample)
     - 30
     - 143
     - 3560
   * - linearity
     - 4
     - 517
     - 1812
   * - resonator
     - 4
     - 336
     - 1234
   * - clkgen
     - 4
     - 296
     - 1124
   * - startup
     - 4
     - 262
     - 895
   * - settling, settling_swing
     - 4 each
     - 228
     - 1665
   * - comparator (steps of at most 0.5 ns)
     - 4
     - 203
     - 744
   * - power, loop1, loop2, noise, ota1_swing
     - 17
     - 230
     - 627

Since that run the comparator bench runs at reltol 1e-5 (about 1.6 times the time points of the
default, design notes), so its four runs take longer, and the first integrator and
the clock generator changed; the other benches keep their length. The next clean-clone run gives
the new figures.

The sine starts 726 s into the spec check and is its critical path. The budget of 40 minutes for
the whole run and 20 minutes for a single simulation is still missed: the sine alone needs about
34 minutes of CPU (51 minutes with the other runs beside it), and the twelve DC runs about 165
CPU-minutes.
