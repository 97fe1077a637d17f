* Solver setting of every deck that holds bm_clkgen, whole modulator and stage 1 fixture alike

* Gear and KLU at the default tolerances. With method=trap or larger trtol the latches of the
* comparator, the DAC code and the reset synchroniser took decisions that the circuit cannot take
* (design notes), so the decks keep this one. Device bypass is left to the whole-modulator decks:
* in the stage 1 fixture it lost about a third of a 1 mV input's charge per cycle.
.options method=gear klu

* Latch step control. The truncation-error check on the bench-only capacitor resolves each rising
* edge of the comparator clock and keeps the steps at most 0.31 ns from the rising clk edge until
* then. With gear and steps near 1 ns the StrongARM latch can take a numerical imbalance of
* millivolts at that edge, or have its regeneration damped so that it sits balanced until its
* reset, and with steps of up to 1.7 ns in the wait before it the set-reset latch jumped to its
* other state (design notes). The source draws no current.
.subckt latch_step clk latch
bstep phase 0 v = v(clk) > {vdd/2} ? sin(8*pi*v(latch)/{vdd}) + (v(latch) < {vdd/2} ? sin(2*pi*time/2n) : 0) : 0
cstep phase 0 1p
.ends latch_step
