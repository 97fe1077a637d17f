CI time budget
==============

Every ngspice run is single-threaded, and ``signoff run`` starts the runs of the rows in their
order, eight at a time on this machine (8 cores, Intel Xeon at 2.0 GHz). With eight runs at once a
run takes up to twice its CPU time alone, so the seconds below, taken under that load, lie above
what the same run needs on an idle machine. Each run prints its CPU seconds: the plain decks at
their end, the decks with a ``.control`` section through ``rusage``. ``python3 -m measure.budget
FOLDER`` adds them up by bench for the output folder of a ``signoff run``.

Run E
-----

The clean-clone ``bash .ci/run`` of commit a41b6ba (empty HOME, ``CI=true``) took 4706 s (78
minutes) on this machine: the tests and the layout under a minute, ``signoff/core.toml`` about a
minute, the spec check of ``signoff/modulator.toml`` 3898 s and its faults 720 s. Four linearity
runs at reltol 1e-7 shared the machine for its first 15 minutes and a 30-sample offset run for its
last 10, so an idle machine takes a few minutes less. The run ended red on a stale pending row
(the offset row was met, below), which was then taken off the list; no circuit or bench changed
after it except the offset windows (8 cycles again, about 900 s more CPU) and ``rusage`` lines.

The clean-clone run of commit 66e5a05 (run H, empty HOME), the final benches, took 4633 s (77
minutes) with nothing else on the machine: 111 passed, 0 failed, ``signoff/core.toml`` SIGNOFF PASS
and ``signoff/modulator.toml`` SIGNOFF OPEN, its spec check 4085 s and its faults 479 s. Its runs printed 27976 s of CPU, with 5073 s for the 30 offset samples of 37 cycles,
1854 s for the linearity decks, 11999 s for the twelve DC runs and 2292 s for the sine, and the
flow adds about 500 s, so the spec check took about 475 CPU-minutes.

.. list-table:: CPU of the spec check of ``signoff/modulator.toml`` in run E, up to eight runs at once
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run, s
     - All runs, s
   * - agree (266 cycles a run, whole modulator)
     - 12
     - 1248 (ff_cold)
     - 13167
   * - offset (stage 1, 29 cycles a sample in run E, 37 since)
     - 30
     - 151
     - 4046
   * - tone (650 cycles, whole modulator)
     - 1
     - 2474
     - 2474
   * - resonator (stage 1, 83 cycles)
     - 4
     - 498
     - 1714
   * - comparator (steps of at most 0.5 ns, reltol 1e-5)
     - 4
     - 342
     - 1309
   * - clkgen (trtol 1, reltol 1e-4)
     - 4
     - 284
     - 1055
   * - startup
     - 4
     - 250
     - 828
   * - settling, settling_swing
     - 4 each
     - 105
     - 701
   * - power, loop1, loop2, noise, ota1_swing
     - 17
     - 205
     - 539
   * - decim_flow (OpenROAD flow, 2 cores; from its logs)
     - 1
     - 499
     - 499
   * - linearity
     - 4
     - not printed
     - not printed
   * - all that printed
     -
     -
     - 26332

The linearity decks printed no CPU in run E, because they called no ``rusage``; they do now. The
fault check reran the resonator bench at the four corners on the planted copy for another 2512 s.
The decimator's testbench takes about 24 s of CPU.

Run I
-----

The clean-clone ``bash .ci/run`` of commit 2a0a809 (run I, empty HOME), the first with the
real-number model, the OTA1 load resize and the fault on the model's row, started at 17:36 and
ended at 19:54 (138 minutes, 147 passed, 1 failed, faults 3 of 3 caught in 1170 s), with up to three other simulations beside it for its first 60 minutes (the
model bench with its full parameter set at tt and ff_cold and ``make sndr``). Its spec check ran
from 17:38 to about 19:34 and printed 51828 s of CPU (``python3 -m measure.budget``), with 25355 s
for the twelve DC runs (2281 s the longest, ff_cold), 8306 s for the 30 offset samples, 4685 s for
the sine and 621 s for the model's runs beside it, and 2258 s for the four model benches. The
whole-modulator runs needed the same Newton iterations as before the resize (539490 against
543219 for the DC run at 0.5 FS and tt) but about one and a half times the seconds, so most of the
rise is the load of this machine, which the extra runs raised to 9 to 12 processes on 8 cores, and
the larger extracted OTA1 (82 devices and 207 capacitors against 64 and 197) adds a little; the
split between the two was not measured. It ended red on three rows that the resize made miss
(design notes, "Wrong decisions after the OTA1 load resize"), which then went on the pending list.

The model's own CPU, from ``time`` around ``signoff sim``: the model bench (lean set) about 7.5
CPU-minutes a corner under load, of which the resonator deck is three quarters, against the 4 of the
budget; the full parameter set about 31 CPU-minutes at tt; the agreement runs' block runs and model
a few seconds each (OTA gain decks and Icarus); the tone bench's model share the same as one model
bench. So the model adds about 30 CPU-minutes to the spec check and 30 more to the fault check,
where ``sinks_short`` runs the model bench at the four corners beside ``resonator_straight``.

Against the targets
-------------------

The targets are 60 minutes for the clean-clone run, 250 CPU-minutes for the spec check and 20
minutes for any single simulation. Runs E and H missed all three: about 475 CPU-minutes, 77 to 78
minutes, and 38 to 41 minutes for the sine. The twelve DC runs alone take 219
CPU-minutes under this load, because a whole-modulator cycle still costs about 4.1 s of CPU with
eight runs at once (the power bench's 48 cycles took 214 s beside four other runs).

What was tried, each in the design notes:

- A larger truncation tolerance (trtol 14, 20 and 28) with the latch step control rescaled, and
  with short steps through the StrongARM's evaluation: 29 to 54 % fewer Newton iterations, and
  decisions against x2 at tt and ff_cold in every form.
- A leaner clock generator: one synchroniser flop without the glitch filter, 26 devices fewer,
  7.4 % less CPU a cycle.
- Shorter runs: the sine starts with 8 cycles of reset instead of 32 (4 % of its cycles), while
  shorter offset and resonator windows and a shorter fixture reset moved their figures by more than
  their margins allow.

The stage 1 fixture also costs more than before, because it now runs gear without device bypass,
which the offset figure needs (design notes), and the latch step control. The budget stays on
the pending list (``ci_budget``).
