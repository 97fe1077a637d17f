Design notes
============

Each entry is a failure met while the first cut was built: what was seen, its cause and the fix.

Integrator signs
----------------

With the first interface note, each integrating capacitor went from a summing node to the OTA
output of the same name, and every term of the loop came out with the wrong sign: a bottom-plate
sampled integrator is non-inverting from its input branch to the far plate of its Ci. The fix is in
the wiring. Ci1p sits from ``sump`` to ``x1p`` and OTA1 drives ``x1p`` from its inverting output, and
stage 2 is wired the same way. The step of x1 per cycle then matches (Cs1/Ci1)(U - v Vref) in sign
and size at tt and ss_cold (block runs with a stand-in OTA, 0.9994 to 0.9997 of the ideal step).

Reset from power-up left the summing nodes high
-----------------------------------------------

The first whole-circuit runs started from the operating point with the OTA1 outputs near 0 V and
the summing nodes near 0.85 V, far above ``vicm`` (0.46 V at tt), so the input pair was off. Shorting
the two summing nodes together during reset clears the differential state only. The common mode
then moved towards ``vicm`` by charge sharing with Cs1 at about 17 % per cycle, and the first four
integrations after release came out 0.07 to 0.15 V short of their 0.2 V step (resonator bench, tt).
The fix ties both summing nodes of each stage to ``vicm`` while ``rsts`` is high, through two more
1/0.15 ``lvt`` switches in ``bm_sc1`` and ``bm_sc2``. The first step after release is now 0.1997 V.
The benches hold ``rst`` for 32 cycles from power-up, which we specify as the minimum, and 16
cycles from an operating point, which lets the SC CMFB bring the outputs to ``vocm``.

Spikes on the synchronised reset
--------------------------------

In whole-modulator runs at reltol 1e-3 and 3e-4, ``rsts`` spiked to full swing for about 1 ns at a
comparator clock edge, a few times in some hundred cycles, and not at all at 1e-4. We did not find
the cause inside the transmission-gate flops. A spike would short both integrators, so ``bm_clkgen``
now passes ``reset2`` through a glitch filter: ``rsts`` rises only when ``reset2`` has stayed high
through two slow 0.42/2 inverters, and falls at once, so the release still comes at the start of
phase 1. The DAC code is forced from the filtered ``rsts`` too.

Trapezoidal integration rings on the latches
--------------------------------------------

With ``method=trap`` the comparator clock rang by 5 mV from point to point, and in one run the SR
latch flipped during phase 2 with no clock edge, so the DAC took the wrong code. The whole-modulator
benches use ``method=gear``.

Operating points of the loop and noise benches
----------------------------------------------

Holding the summing nodes and the CMFB node at their end-of-phase-2 values through 1 TOhm, as
planned, failed twice. First, the junction leakage of the switches on those nodes (about 1 pA, more
at 85 C) moved them by volts through 1 TOhm, so the op put the input common mode at 0.79 V with the
tail in triode. Second, a fixed hold leaves the DC loop open, and OTA1 with 76 dB of gain railed its
outputs on the offset. Each hold is now a slow servo through 1 GOhm, centred on the value that the
clocked run reached and closing the loop at DC only. The held input common mode is then within 7 mV
of the clocked one at tt (loop1: 0.477 V against 0.471 V), and the crossover, in the MHz, is not
touched.

Offset of the first integrator
------------------------------

The first OTA1 had its NMOS sinks at 15/1 and PMOS sources at 20/1. The offset bench gave a sigma of
2.75 mV over 30 samples at tt against the specification's 1.0 mV. At a fixed current and W/L, the
input-referred share of a load device falls with its length, so the sinks went to 30/2 and the
sources to 40/2, which gave 1.19 mV. A third try at 45/3 and 60/3 moved the operating point instead:
``vbn`` and ``vbp`` come from diodes at L = 1, so the longer loads carried less current, the output
common mode fell to 0.77 V and the tail margin to 60 mV (loop1, tt). We went back to 30/2 and 40/2.
The fix for that was to put every current source and both bias diodes at L = 2 with twice the
width, so that each one keeps its current density (1 uA per um of W at L = 2 for ``vbn`` and ``vbp``).
The OTA1 output common mode at the held phase 2 point is then within 8 mV of ``vocm`` at every corner
(loop1), and the offset is 1.30 mV over 30 samples (tt). The pair alone gives 0.51 mV over 200
samples (``make mismatch``), so the loads still give about 1.2 mV, and the row stays pending.

A third attempt degenerated the OTA1 sinks and sources with ``res_high_po`` from a local bias, with
longer mirror devices and wider CMFB sinks so the operating point stays put. It gave 0.595 mV over
30 samples at tt (offset bench). With it the nonlinearity at ss_cold rose from 23.4 to 90.1 uV
(linearity bench, with the matched clock pairs), so it was not taken, and the cause is still to be
found.

Simulation speed
----------------

The whole modulator runs at about 2 s CPU per clock cycle at tt with ``method=gear`` and the
default tolerances, against a budget of 0.6 s. Almost all time points fall in the 40 ns after each
clock edge, where the clock generator, the switches and the comparator move in turn, and a time point
costs about 6 Newton iterations on some 370 BSIM4 devices. ``bypass=1`` saves about a third of the
load time. The stage 1 fixture leaves the comparator out. The budget is still missed, and the CPU
time of every bench is recorded in ``ci_budget.rst``.

At reltol 1e-3 the comparator sometimes resolves a few millivolts of x2 the wrong way, which does not
happen at reltol 1e-4 or in the comparator's own bench. Such an error enters at the quantiser, so the
loop shapes it like quantisation noise. The agreement and tone figures carry it.

Kick of the reset switches at release
-------------------------------------

When ``rsts`` falls, the reset switches leave up to 13 mV of differential x1 behind (ss_hot), which
the integrator then holds. The settling bench first measured its step from the end of the phase 2
before the release, so that kick entered the step and the residual read 3.5 % at ss_hot. Steps are
now taken from the end of the phase 1 that follows the release, and the linearity bench leaves the
first two cycles after the release out. In the modulator the kick is only a start value of x1.

The reference run of the settling bench first stretched every phase 2 of its clock tenfold. At ss_hot
the synchronised reset then fell two cycles early, in the middle of a 4.9 us phase 2, and the first
packet came out 0.28 V instead of 0.36 V, so the residual read 30 %. We did not chase that, since the
clock never stays low that long in use. The reference run now keeps the normal clock through the
reset and stretches only the phase 2 of the packet, and the residual at ss_hot is 0.011 %.

Summing-node dip at ss_cold
---------------------------

On the largest packet the bottom plate of Cs1 swings by 0.9 V in a few nanoseconds, faster than OTA1
can follow, so the summing node first moves with it. With ``vicm`` at 0.15 V at ss_cold the node
reaches -0.33 V, below the -0.25 V that the plan allows for the switch junctions (settling bench,
row ``summing_node_low``). Slower DAC gate edges or a resistance in series with the reference
switches would spread the swing over the OTA's response; this is still open.

Comparator output changing in phase 2
-------------------------------------

The tone row was first missed at tt (10.1 mVrms against 2 mVrms). In that run, ``dout`` changed about 1 ns
after the falling clk edge in one cycle of about 600, when the comparator clock falls and the
StrongARM latch resets. The decimator has already taken the old bit, while the DAC gates of that
phase 2 use the new one, so the loop does not correct the difference and one sinc3 output moves by
35 to 38 mV. It happens with and without device bypass. The set-reset latch behind the StrongARM
should hold through its reset, so the cause is in ``bm_comp`` and is not found yet. The residual of
the other sinc3 outputs is still above 2 mV (up to 10 mV in the first output after the release).

The fix is in ``bm_clkgen``: it now takes the DAC code through a latch that is transparent while
clk is high and closes on the falling clk edge, two gate delays before the comparator clock falls.
The DAC then uses the bit that the decimator samples, whatever ``dout`` does in phase 2, and the tone
residual is 1.91 mVrms at tt (tone, after the change). The flip itself in ``bm_comp`` is still
unexplained, and ``dout`` can still change in phase 2, which a decimator that samples later than
the falling edge would see.

Comparator decisions in the whole-modulator runs
------------------------------------------------

The whole-modulator decks ran ``method=gear`` with device bypass and steps near 1 ns through the
comparator's decision. A tone run at tt with the comparator nodes saved showed 8 of 179 decisions
against the sign of x2 with gear and bypass, at an x2 of 4 to 11 mV in magnitude, and 20 to 23 of 179 with
``method=trap xmu=0.3`` with or without bypass, one of them at 161 mV, where the latch started the
right way and then flipped. With bypass the StrongARM also sat balanced (fallp and falln both at
0.87 V) through a whole phase 1 with 23 mV across its inputs. The cause is numerical: the latch
regenerates with a time constant of some tens of picoseconds, and a step many times longer damps
that unstable mode (gear) or flips its sign from step to step (trap), while the local error estimate
sees nothing until the imbalance is large. The decks now resolve each rising edge of the comparator
clock with short steps and run without device bypass in the comparator bench, which holds every
decision against a fine-step reference at every corner. That setting costs 5.7 s of CPU a clock cycle
in the whole modulator (power bench, tt), against 2.3 s for gear with bypass and the KLU solver, so a
tone run takes about an hour and the twelve DC runs would take about 330 CPU-minutes. The tone bench
runs at the fine setting, since its residual is what the small decisions move: with gear, bypass and
the matched clock pairs it read 2.25 mVrms, 8.7 mV of offset and 3.0 mV of second harmonic (tt). The
DC, start-up and power benches ran gear with bypass at the time. All of them now run the latch step
control of the next note but one.

The first tone run (1.91 mVrms residual) had 10.35 mV of offset and 2.45 mV of second harmonic. With
every decision resolved (the latch step control, no bypass, plain ngspice run of the tone deck at tt)
the residual was 1.09 mVrms and the second harmonic 0.96 mV, but the offset was still 9.9 mV, with no
late dout change. The wrong decisions explained the larger residual, not the offset, which came
from the set-reset latch jumping before the comparator clock (below).

Linearity fixture
-----------------

The nonlinearity bench took its nine inputs in alternating sign, so an odd error alternated from
input to input and looked like noise. With the inputs in rising order the first fixture read
46.7 uV at tt, but its common mode was still settling from an operating point with the OTA outputs
near 0.04 V (the CMFB nodes have no DC path in phase 2), about 25 cycles long, and a drift in time
reads as curvature when the inputs rise in time. The bench now starts from the settled values of
those nodes, taken from a clocked run of the same fixture, and prints the common-mode drift over the
nine inputs (0.2 mV). Nine integrations at zero input then repeat within 0.1 uV of x1, so the figure
is the circuit's.

Its phase lines are sources that copy the edges of ``bm_clkgen`` at the same corner, measured in a
short run of the stage 1 fixture. Measured with 1 ns steps the edges came out 1 ns long and the
figure 33.7 uV, and with the real 0.1 to 0.25 ns edges 40.0 uV, so the edge run uses fine steps.

Dummies switched in the wrong order
-----------------------------------

In the first clock generator each complementary pair was one inverter apart, 141 to 245 ps of skew
(clkgen bench), so half of the dummies formed their channels before their main device opened and
took their charge from the source. Each pair now comes from one node through an inverter and a pass
gate of equal delay, with its own final stages, and the worst skew is 5.9 to 9.7 ps. The sampled-
charge nonlinearity fell from 40.0 to 2.3 uV at tt and from 80.3 to 23.4 uV at ss_cold (linearity
bench, schematic, reltol 1e-6). Two smaller failures on the way: a pass gate straight after a NAND
passed its slow edge while the inverter squared it up (30 to 47 ps), fixed with an inverter after
each NAND, and phi2 also drives gates inside the generator, which needed a larger final stage.

The DC rows' parameter in the bench clock
-----------------------------------------

With the DC rows run one input a job, the sign-off header defines a parameter ``dc``, and ngspice
then replaced the keyword in the bench clock's ``vclk source 0 dc 0 pulse(...)`` by its value, so
every agreement run stopped at parsing. The clock source now gives its pulse alone, whose first value
is the same operating point.

Set-reset latch jumping before the comparator clock
---------------------------------------------------

The DC runs at ss_cold read 0.0547 FS at -0.5 FS and 0.0391 FS at 0 FS after the matched clock
pairs and the KLU solver came in (agree, gear with bypass), and the sine at tt kept 9.9 mV of offset
with every decision right. A zero-input run of the whole modulator (144 cycles at ss_cold and at tt,
latch step control, schematic) showed where the charge goes. Each phase 2 adds exactly 0.200 V of x1
for either code, but in some phase 1 x1 moved by another 0.03 V, always after a +1 packet: in those
cycles ``dout`` fell from high to low about 8 ns after the rising clk edge (ss_cold), while the
comparator clock was still low and the late phi2 still high. The DAC code latch is transparent
while clk is high, so the DAC gates swapped with the DAC switches closed, the bottom plates of Cs1
swung by 1 V with the top-plate switches open, and the summing node dipped to -0.29 V. The input-
referred offset of those runs was 9.8 mV at tt and 50.6 mV at ss_cold, with 31 and 34 such changes
of ``dout`` in 128 cycles.

Nothing in the circuit can change ``dout`` there: the StrongARM is in reset, both set inputs of the
NOR latch sit at 0 V, and the jump takes one solver step of 0.46 to 0.59 ns after steps of up to
1.7 ns. It is the solver. Over 15 cycles at ss_cold the latch jumped in 4 with the comparator bench's
step control, in 4 with the late phase 2 edge resolved too, and in none at reltol 3e-4, at trtol 1,
at reltol 1e-4, or with steps of 0.5 ns at most, at 1.7 to 2.6 times the Newton iterations. Keeping
the steps near 0.3 ns only from the rising clk edge until the comparator clock rises also removes
every jump, at no extra cost (63,900 iterations against 64,500 for the 30 cycles). The decisions of
that run follow the fine-step references up to one on an x2 of 7.5 uV, below the 10 uV that the
comparator bench holds (the references read 30 to 70 uV there), after which the runs take different
paths of the same limit cycle. With that setting the DC run at
ss_cold and 0 FS reads 0 FS (agree, bypass on, 256 cycles, no unclocked change).

The sine at tt, run with that setting on the schematic cells of the commit before the drawn core
came in, reads 0.210 mVrms of residual, 0.0005 mV of offset, 0.062 mV of second and 0.084 mV of
third harmonic (tone, no bypass), and 0.327 mVrms, 0.030 mV, 0.066 mV and 0.058 mV with device
bypass. The ideal loop through the same measurement gives 0.25 to 0.43 mVrms, so the offset and the
second harmonic of the earlier sine runs were the latch jumps too. The bypass moves the residual by
0.12 mVrms and no figure past its limit, so the sine and the DC, start-up and power runs use it. With the drawn
core in the benches (extracted, bypass) the sine reads 0.319 mVrms, 0.134 mV of offset and
0.103 mV of second harmonic (tone at tt, ``signoff sim``).

Every whole-modulator bench and the comparator bench now run that setting, and each prints
``unclocked_changes``, the crossings of VDD/2 by ``dout`` while the comparator clock is low, with
a row at 0, so a jump of the latch can no longer pass unseen. The earlier note on ``dout`` changing
just after the falling clk edge describes the same jump; the DAC code latch added against it stays
on its own merit, since the DAC and the decimator then take one bit by construction.

Drawn core
----------

``make layout`` draws ``bm_ota1`` and ``bm_sc1`` from the kit's device generators, each MOSFET in its
own guard ring, in one row with a metal 3 channel above it (sources, drains, wells, capacitors) and
one below it (gates). Every pin reaches its track on a metal 2 strap, every capacitor terminal on a
metal 4 stub, and a net with pins in both channels gets a metal 2 bridge at the end of the row. The
OTA1 pair is 16 units of 18.75/2 in A B B A B A A B order with a dummy unit at each end, all in one
well on ``tail``. The 27.24 um MIM units of Cs1 and Ci1 sit in one array inside a ring of dummy
units (4 x 4 since Ci1 went to seven units, below; first 3 x 4). Top plates leave on metal 5, bottom plates on metal 2, and the dummy ring is one metal 4 net on
``vss``. The two resonator capacitors are 1.33 um square MIM capacitors in the switch row, between
the NMOS and PMOS groups. Both their plates go to the upper channel. Every track carries a label
with its schematic net name, so the benches can probe inner nets such as ``topp`` and ``tail`` in
the extracted netlist.

=======  ==========  =======================  =====  =====
Cell     Area (um2)  Wiring capacitance (fF)  DRC    LVS
=======  ==========  =======================  =====  =====
bm_ota1  12125       898                      clean  match
bm_sc1   41148       1939                     clean  match
=======  ==========  =======================  =====  =====

The figures are from ``signoff run signoff/core.toml`` on the extracted cells. With the layout drawn,
the estimated wire loads are gone from ``bm_sc1``.

The failures met while drawing:

- The unused top gate contact of a 0.15 um device has 0.067 um2 of metal 1, under the 0.083 um2
  minimum (met1.6). A 0.40 x 0.23 um metal 1 pad now covers it.
- Magic refuses a via4 over the MIM contact of a unit, so each top plate is taken out on metal 4 to
  a via4 in the gap below its unit. The metal 5 line also starts 0.8 um below its last via4, because
  the via's own metal 5 was narrower than 1.6 um where it stuck out (met5.1).
- The first OTA1 gain bench read 37.5 dB at tt, because a stray 4 uA sink doubled the current of the
  ``vbp`` diode. With that fixed it read -36.9 dB at ss_cold, because its DC feedback put the inputs
  at the output common mode (0.93 V), which leaves the tail no headroom. The inputs now sit at
  ``vicm`` from a replica of the pair, and a 100 GOhm feedback fixes only the output difference. The
  gain is 74.4 to 79.5 dB over the four corners (extracted).
- The lvs check extracts a flattened GDS, in which Magic cannot find the kit's MOM capacitor
  ``sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield``, because it knows the device only by a property of
  the kit's cell. The resonator capacitors XCRP and XCRN were therefore missing from the extracted
  ``bm_sc1``. They are now MIM capacitors (``sky130_fd_pr__cap_mim_m3_1``), which Magic extracts from
  the capm layer alone. The model gives 2 fF/um2 on W and L each grown by 0.15 um at tt, so 1.33 x
  1.33 um gives 4.38 fF against 4.37 fF for the MOM device. The metal 3 plate is on ``crp`` and
  ``crn``. The x2 switches drive it in phase 1 and the plate short shares it evenly in phase 2, so
  its larger parasitic puts no charge on the summing node.
- The kit's MIM generator rounds W and L up to 2 um, which would double Cr, although the design rule
  (capm.1) allows 1 um. ``layout/core.tcl`` therefore paints the two small capacitors itself: the capm
  rectangle, one 0.32 um contact to metal 4, and a metal 3 plate 0.2 um larger that runs on to a
  via2 clear of the capacitor.
- The metal 4 stub of the XCRP top plate landed 0.4 um from the stub of a Cs1 top-plate line on the
  same track, and their two via3 would have sat closer than the via spacing. The script now stops on
  any two metal 4 stubs that come that close, and the resonator capacitors sit 1.5 um further right.
- Magic reports an error in its script and still exits with status 0, so a broken ``make layout``
  could leave the old GDS files in place for the checks. The script now runs under
  ``catch`` and exits with status 1, and the make target deletes the old GDS files first and checks
  that both new ones were written. ``make signoff``, and so ``make check``, build the layout first.
- The loop1 and settling benches read the saturation voltage of the OTA1 tail device as
  ``@m.xota.xmt...[vdsat]``. The extracted netlist renumbers its devices, so that probe does not
  exist there. Both benches now read it from a copy of XMT in the bench, with its gate on ``vbp``
  and its drain driven to the voltage of ``tail`` by a controlled source. On the schematic at tt it
  gives exactly the old figure (147.34 mV in loop1).
- The resonator fault swapped the x2 inputs of the resonator switches in the schematic alone. Once
  ``signoff/modulator.toml`` takes the drawn ``bm_sc1``, the resonator bench simulates the
  extracted cell, which would not carry the swap, and the changed schematic would no longer match
  the drawing. The patch now swaps the same nets in ``layout/core.tcl`` too, and the fault rebuilds
  the layout.

Extracted core in the modulator benches
---------------------------------------

Every bench of ``signoff/modulator.toml`` that holds ``bm_sc1`` or ``bm_ota1`` now simulates their
extracted netlists (C only). The other cells stay schematics. The table compares the two at tt
(``signoff sim signoff/modulator.toml BENCH --corner tt``, once with ``--schematic``). The offset
figure is a single run without mismatch.

==============================================  =========  =========
Figure (bench)                                  Schematic  Extracted
==============================================  =========  =========
Resonator g (resonator)                         0.000436   0.000377
Settling residual, worse sign (settling)        0.0143 %   0.0080 %
Lowest summing node (settling)                  -0.093 V   0.022 V
OTA1 phase margin (loop1)                       81.8 deg   82.4 deg
OTA1 common-mode phase margin (loop1)           87.9 deg   89.0 deg
OTA1 crossover (loop1)                          14.3 MHz   11.6 MHz
OTA1 tail margin, held phase 2 (loop1)          147.3 mV   128.9 mV
Clocked output common-mode error (loop1)        21.3 mV    26.2 mV
Input-referred offset, no mismatch (offset)     -0.088 mV  -0.093 mV
In-band noise at 85 C (noise)                   14.9 uV    13.6 uV
Sampled-charge nonlinearity (linearity)         2.43 uV    5.98 uV
Common-mode drift over nine inputs (linearity)  -0.13 mV   -0.93 mV
==============================================  =========  =========

The extracted core lowers g by 13 % at tt, and we have not traced the cause yet. The couplings
of each resonator plate to the two top plates (``crp`` to ``topp`` 0.64 fF and to ``topn`` 1.08 fF,
``crn`` to ``topn`` 0.67 fF and to ``topp`` 0.42 fF) account for about 2 % of it. Over the four
corners g is 0.000320 (ff_cold) to 0.000434 (ss_cold), inside the 0.0002 to 0.0006 window, so Cr
keeps its size. The summing-node dip on the largest packet is smaller on the extracted core at tt.
At ss_cold the extracted core reads 80.9 uV of nonlinearity against 23.4 uV on the schematic, and
the lowest summing node -0.270 V (linearity and settling at the four corners, before the release
fix of the settling bench below); tt, ss_hot and ff_cold read 6.0, 9.8 and 5.6 uV. The cause of the
ss_cold rise is not found yet, so ``charge_nonlinearity`` is on the pending list.

OTA1 gain at the x1 extremes
----------------------------

A 0.8 FS input drives x1 to about +/-0.9 V. With the output common mode at ``vocm`` (0.81 V at
1.62 V) one OTA1 output then sits at 0.36 V and the other at 1.26 V. Held there in the
``ota1_swing`` bench, OTA1 gives 44.7 dB at ss_hot and 61.3 dB at ss_cold against the 66 dB of the
row ``ota1_swing_gain``, while tt gives 69.8 dB, ff_cold 77.0 dB, and every corner gives 76.6 to
79.3 dB at x1 = 0. Even at +/-0.7 V, the +/-0.35 V per side of the gain budget, ss_hot reads 64.2 dB.

The output cascodes leave saturation first (device probes on the schematic; the extracted cell
renames its devices, so the benches no longer print these margins). At ss_hot and x1 = 0.9 V, MC1 on the low output has
68 mV of Vds against a Vdsat of 111 mV, and MC4 on the high output 82 mV of Vsd against 152 mV.
The sinks and sources under them keep 180 and 103 mV of margin, so we first tried moving the cascode
gates towards the rails (shorter ``XRBN`` and ``XRBP`` in ``bm_bias``, in a scratch copy). That tops
out at about 53 dB at ss_hot, because the high side has only VDD - x1p = 0.36 V for the Vdsat of
MP2 and MC4 together (about 0.17 and 0.15 V), and the gain at x1 = 0 falls as the sources lose
their margin. Wider cascodes do not help either, since the lowest output that keeps a cascode in
saturation is set by its gate voltage and threshold more than by its width. Twice the width of MC1
to MC4 gave 44.7 dB again at ss_hot.

The fix that works is a smaller x1. With Ci1 at seven Cs1 units instead of five, x1 at 0.8 FS
peaks at 0.64 V, and the gain there is 68.6 dB at ss_hot (67.5 dB with the common mode 60 mV
above ``vocm``, 70.3 dB 110 mV below), 76.3 dB at tt, 76.8 dB at ss_cold and 78.1 dB at ff_cold
(``ota1_swing`` with a scratch swing sweep). Six units leave 59 dB at ss_hot. Cs2a must grow from
150 to 210 fF in the same ratio, so x2 and the loop do not change and Cs1 keeps its kT/C. The
resonator row measures the change of x1 per cycle, which then reads 5/7 of today's g, so its window
has to be restated with the change. The fix is taken (First integrator at seven Cs1 units, below).

The settling residual of a full-scale packet that ends at +/-0.9 V stays small (0.025 % at ss_hot,
row ``settling_residual_swing``), because it compares the packet with a ten times longer phase 2 that
has the same low gain. The loss is static. That packet's step is 0.3592 V at ss_hot against 0.3600 V
at tt, both with the long phase 2, and it falls short by the change of the input that OTA1 needs to
hold x1, which grows fast only in the last 0.15 V or so.

Release at a clock edge in the settling benches
-----------------------------------------------

The first runs of the ``settling_swing`` bench dropped ``rst`` at a falling clk edge, as the
settling bench does. At ff_cold the synchronised reset then fell at cycle 15 for one sign and at
cycle 16 for the other, so that sign integrated an extra packet and ended at -1.17 V instead of
-0.90 V. The bench now drops ``rst`` in the middle of a phase 2 and prints the release cycle of
every run, and it prints no residual when a run releases away from cycle 16. The settling bench
had the same timing, and its negative packet at ff_cold followed an early release, so it ran from
x1 = -0.36 V to -0.72 V instead of from zero (``signoff sim`` of the settling bench at ff_cold). It
now drops ``rst`` in the middle of a phase 2 too.

Clock pair skew on the drawn core
---------------------------------

The clock generator bench loads every clock line with the real switch network, so once
``signoff/modulator.toml`` took the extracted ``bm_sc1`` and ``bm_ota1``, the wiring of the drawn
core came onto those lines too. The skew of the complementary pairs rose from 9.7 ps to 41.2 ps
(tt), 56.6 ps (ss_hot), 86.3 ps (ss_cold) and 44.0 ps (ff_cold) against the 15 ps of the row
(clkgen, final clean-clone run of 98cdad5). The final stage of each line was sized for the gate
capacitance it drives, without the wiring. The causes and the resized stages are described under
"Clock pair skew on the drawn core, resized" below.

Simulation time at -40 C
------------------------

The clean-clone CI run of 156b702 did not finish inside CI's two hours. Every bench at ff_cold took
two to four times as long as at tt (DC runs 2738 s against 1407 s, resonator 1227 s against 313 s,
settling 773 s against 246 s, final clean-clone run of 98cdad5). A 64-cycle stretch of the tone deck
needed 6.5 Newton iterations a time point at ff_cold against 4.4 at tt, and ``bm_clkgen`` alone, run
for 20 cycles with its bias, needed 115,021 iterations at ff_cold against 16,777 at tt; tt at -40 C
needed 54,675 and ff at 27 C 19,217, so the cold is the cause. A chain of twelve inverters with a
2/0.15 NMOS and a 1/0.15 PMOS needed 17,252 iterations at -40 C against 6,612 at 27 C; with the NMOS
at 1/0.15 it needed 6,640, at 2/0.18 6,505 and at 2/0.25 6,754, and splitting the 2/0.15 NMOS into
two fingers of 1 did not help (14,425). The DC curves of the 2/0.15 NMOS at -40 C are smooth, and
tighter gmin, abstol, vntol or itl4 changed nothing, so the cost is in the kit's L=0.15 NMOS
model in a transient at -40 C. With every ``bm_clkgen`` NMOS at L=0.18 the block alone took 19,082
iterations at ff_cold and the 64-cycle tone stretch at ff_cold 143,443 against 222,608, while tt
stayed at 129,771 against 129,434 (that run also had the comparator's NMOS at 0.18). ``bm_clkgen``
draws its NMOS at L=0.18, except the two of the comparator clock driver (below). The OTA switches and the comparator keep L=0.15: the
comparator at 0.18 as well changed the ff_cold stretch by less than 1 %, and the rest of the
excess (11 %) was not traced further.

With every ``bm_clkgen`` NMOS at 0.18 the comparator bench read 2 wrong decisions at ss_hot, at
-100 uV after +100 uV and at -30 uV after -100 uV, with the bench setting; with 0.5 ns steps all 27
were right, with 5 ns steps still 2 wrong, and with the two NMOS of the comparator clock driver
(XMN48, XMN49) back at 0.15 all 27 were right. The slower comparator clock edge left those two
decisions to the numerical error of the bench setting. Once the comparator bench ran with steps of at most 0.5 ns,
the driver at 0.18 read no wrong decision, no late and no unclocked change at tt, ss_hot, ss_cold and
ff_cold (comparator bench on the circuit of b1401cb, schematic), and it went to 0.18. It is back at
0.15, because the reset synchroniser runs on the comparator clock: with the driver at 0.18 and the
resized final stages, two of the four settling_swing runs at ff_cold released at cycle 15.5, on
the falling clk edge, instead of 16.0, so the bench printed no residual, and the resonator bench
read g = 0.000231 at ss_hot with a jump of x1 inside its windows. With the driver at 0.15 g reads 0.000325
to 0.000437 over the four corners (resonator), and every
settling_swing run at ff_cold released at cycle 16.0 (signoff sim of settling and settling_swing at
ff_cold). Why the slower comparator clock edge lets the synchroniser race was not traced further.

With that clock generator the DC runs at ff_cold (0 and 0.5 FS) each showed two dout changes while
the comparator clock was low: the set-reset latch went from high to low about 4 ns after the rising
clk edge, one step of 0.54 ns after steps of 0.37 and 0.42 ns, and the comparator clock rose 1 ns
later. That is the jump of the note on the set-reset latch above, with steps a little longer than
the 0.3 ns that stopped it there. The bench-only step source now runs at half the period (2 ns),
which holds the largest step from 1.2 ns after the rising clk edge until the comparator clock at
0.29 to 0.31 ns (tt and ff_cold DC runs), and the three ff_cold DC runs and the tt run at 0 FS then
show no late or unclocked change (signoff sim agree). With that setting and 20 ns steps between
the edges, the comparator bench decided -30 uV after -100 uV wrongly at ff_cold, and right with no
step longer than 0.5 ns. The preamplifier holds only 114 uV for a 30 uV input (38 uV for 10 uV),
far inside reltol 1e-3 of its 0.65 V nodes, so such a decision is left to the solver whenever the
steps between the edges are long, and the figure moved from one setting to the next without a
circuit change. The comparator bench, which judges the circuit, now runs with steps of at most
0.5 ns and no device bypass, and decides all 27 inputs right at the four corners (about four
minutes a run). The whole-modulator benches keep their setting: an x2 of some tens of microvolts
may be decided either way there, which acts like a little extra quantisation noise, and the late
and unclocked change rows still catch a latch that moves outside its decision.

Trapezoidal integration, second look
------------------------------------

``method=trap`` needs about half the Newton iterations of gear on the whole modulator (52,402
against 97,080 on 48 cycles at 0.5 FS, tt). It still decides wrongly: against the sign of x2 at
38 mV in the fourth cycle, and the bitstream parts from gear's in the fourth cycle. Holding the
steps near 0.2 ns or 0.05 ns from the rising edge of the comparator clock until the StrongARM and
the set-reset latch have resolved did not cure it (38 mV wrong again), nor did ``xmu=0.3`` (39 mV).
The whole-modulator benches stay on gear.

Shorter windows in the offset and resonator benches
---------------------------------------------------

The offset bench measured the drift of x1 over 16 cycles at 0 and at 1 mV. Over 36 cycles of one
mismatch sample (tt) the drift per two cycles at 0 mV stayed between 0.479 and 0.498 mV from the
second cycle after the release, and at 1 mV between 0.898 and 0.902 mV, and the offset read 1.19 mV
with 8-cycle windows against 1.18 mV with 16. The bench now uses 8-cycle windows (37 cycles a
sample instead of 53). The resonator bench read g = 0.000345 at tt with 16-cycle windows against
0.000380 with its 32-cycle windows on the same circuit, so its first window still carries a
transient of the release; it keeps 32 cycles, and the figure may carry part of that transient.

Comparator bench tolerance at sf_cold
-------------------------------------

With steps of at most 0.5 ns at the default reltol of 1e-3, the comparator bench decided 10 of its
27 held inputs wrongly at sf_cold (the +/-100 uV and +/-30 uV inputs and two of -10 uV), with no late
or unclocked change (``signoff sim benches/crossed.toml comparator --corner sf_cold``, schematic).
The same deck decided all 27 right with steps of at most 0.05 ns, and also with 0.5 ns steps at
reltol 1e-4 (both rerun in copies of that run folder). The preamplifier outputs sit between 0.65
and 1.1 V, so the default tolerance leaves them about a millivolt of freedom, against the 38 to
380 uV that these inputs put across them. The circuit decides right, and the bench was not fine
enough to show it.

At reltol 1e-4 (about 18 % more time points) the bench decided all 27 right at the four corners and
at eight crossed corners. After the clock generator's final stages were resized, it decided three of
the 10 uV inputs wrongly at sf_cold again. The same deck at reltol 1e-5 decided all 27 right. With the
comparator clock driver back at L=0.15, reltol 1e-4 decided the same three wrongly, so the driver
length is not the cause. The bench now runs at reltol 1e-5, with about 100,000 time points a run
against 72,000 at 1e-4 and 61,000 at 1e-3, and decides all 27 inputs right at tt, ss_hot, ss_cold
and ff_cold and at sf_cold, fs_cold, sf_hot and fs_hot (comparator bench, schematic). The latch step source of the whole-modulator benches had to go from this bench: its value
jumps where clk crosses VDD/2, and at these tolerances the run stopped there with a time step too
small. With steps of at most 0.5 ns the truncation-error control follows the comparator clock edge
on its own.

First integrator at seven Cs1 units
-----------------------------------

Ci1 is now seven Cs1 units per half instead of five, so a packet moves x1 by 5/7 of what it did
(0.258 V instead of 0.36 V for 0.8 FS against the opposite code). Cs1 keeps its size and its kT/C.
Cs2a grows in the same ratio, from 151 to 212 fF (10.105 um square), so x2 and the loop keep their
scaling, and its estimated bottom-plate load grows with its area from 2.6 to 3.7 fF. One loop unit
of x2 is now 2 Cs2a/Ci2 = 1.05 times the volts of one unit of x1, so the resonator bench multiplies
by 1.05 where it used 0.75. Its g stays in the units of x1 += 0.5 (u - v) - g x2 and reads 0.000347
to 0.000458 over the four corners, as before the change.

The sixteen units of Cs1 and Ci1 sit in a 4 x 4 array inside a ring of 20 dummy units, in place of
the 3 x 4 array of the drawn core above. The two Cs1 units have to share a row if the halves mirror
about the vertical centre line, and each Ci1 centroid then sits 4/7 of a unit pitch above or below
its Cs1. We map one half onto the other by a half turn about the array centre instead, and then
every Ci1 centroid falls exactly on its Cs1 unit (top row first):

==  ==  ==  ==
IN  IP  IN  IN
IP  IN  SN  IN
IP  SP  IP  IN
IP  IP  IN  IP
==  ==  ==  ==

``bm_sc1`` grows to 47072 um2 with 2324 fF of wiring capacitance (1939 fF before), and
``signoff run signoff/core.toml`` passes with DRC clean and LVS matched.

We measured how far x1 goes with a scratch copy of the agreement deck, cut to 64 cycles after the
release, at +/-0.8 FS DC at ss_hot and ss_cold (extracted core). At the end of phase 2 x1 peaks at
0.487 V at both corners, four cycles after the release, which is what the ideal loop gives
(1.70 loop units at 0.8 FS, times 2 Vref Cs1/Ci1). In the first 60 ns of a phase 2, however, x1
first runs the wrong way, up to 0.746 V at ss_hot and 0.775 V at ss_cold, with one output down to
0.29 V. This is most likely the bottom-plate step of Cs1 reaching x1 through the summing node and
Ci1 before OTA1 slews back, and it was not looked at further. The gain of OTA1 sets the error only where x1 settles, and the settling rows judge the excursion, so
``ota1_swing`` holds x1 at +/-0.6 V, 0.11 V beyond the settled peak. At ss_hot the held gain falls
fast beyond that: 73.7 dB at 0.5 V, 70.7 dB at 0.6 V, 64.0 dB at 0.7 V and 56.3 dB at 0.775 V
(scratch copies of the bench). The packet of ``settling_swing`` now runs from 0.34 to 0.60 V.

All figures below come from ``signoff sim`` of 2e0c55b with the extracted core.

==========================  ==============  ========  ========  ========  ========
Row                         Limit           tt        ss_hot    ss_cold   ff_cold
==========================  ==============  ========  ========  ========  ========
ota1_swing_gain (dB)        66 min          76.6      70.7      77.3      78.2
settling_residual_swing     0.05 % max      0.0102    0.0107    0.0042    0.0154
settling_residual           0.05 % max      0.0094    0.0085    0.0057    0.0066
summing_node_low (V)        -0.25 min       0.045     -0.078    -0.243    0.170
resonator_strength          0.0002..0.0006  0.000376  0.000458  0.000418  0.000347
charge_nonlinearity (uV)    30 max          5.4       5.8       122.0     6.4
ota1_phase_margin (deg)     55 min          82.4      84.0      82.5      80.9
ota1_cm_phase_margin (deg)  45 min          88.6      86.9      85.6      89.5
ota1_tail_margin (mV)       50 min          158.4     207.6     163.2     129.9
==========================  ==============  ========  ========  ========  ========

At tt the in-band noise estimate reads 13.5 uVrms at 85 C against 18 uVrms (``noise``). The whole
modulator from reset at 0.5 FS reads a bitstream mean of exactly 0.5 FS with no late or unclocked
dout change (``agree`` at tt).

The lowest summing node rises from -0.269 to -0.243 V at ss_cold, most likely because the larger Ci1
takes a larger share of the bottom-plate step, and the row is now met with 7 mV to spare.

At ff_cold x1 starts the resonator bench at 0.143 V, exactly one DAC packet (1 V times Cs1/Ci1;
0.199 V with five units at ff_cold_rc_high in the crossed-corner record). The bench drops ``rst`` at
a falling clk edge, where the settling benches saw the synchronised reset fall one cycle early at
ff_cold, so one packet most likely goes uncancelled. Its g is read from differences of x1, so the
offset moves it little, but the release should move to the middle of a phase 2 as in the settling
benches.

The nonlinearity at ss_cold rises from 80.9 to 122.0 uV. Referred to x1 instead of the input, it
hardly moves (17.5 uV against 16.2 uV), which points to an error of x1 itself rather than of the
sampled charge, and the step gain of 0.143 instead of about 0.2 scales it up by 7/5 at the input.
The cause of the ss_cold error is still open.

Clock pair skew on the drawn core, resized
------------------------------------------

We traced the skew with a copy of the clkgen deck that writes out every crossing of each line and
of the two nodes before its final stage (extracted core, tt and ss_hot, before any change). The
phi2 pair was worst: phi2b crossed 34 to 40 ps after phi2 when phi2 rose and 20 to 26 ps after it
when phi2 fell at tt, and 66 to 74 ps and 16 to 23 ps at ss_hot. Next came phi1eb, 20 ps (tt) and
44 ps (ss_hot) late when phi1e rose, and phi1b, 7 and 27 ps late when phi1 rose. Three causes
showed up:

- The wiring evens out the loads that the final stages were sized for. phi2b's 1/2.5 stage was
  sized for 14 fF of gates and phi2's 1.6/4 stage for 16 fF plus the feedback and comparator clock
  gates, but each line also carries 25 to 26 fF of wiring. phi2b then fell 39 ps after phi2 rose
  through the final stages alone (tt).
- At every edge one line's final stage pulls up while the other's pulls down. With final-stage
  delays of 100 to 220 ps, the shift of the NMOS to PMOS balance from corner to corner parts the
  two crossings by tens of picoseconds (phi1 rising through its stage in 137 ps and phi1b falling in
  148 ps at tt, 180 and 215 ps at ss_hot).
- The splitter inverters of phi1e and phi2e (NMOS 0.64 and 0.7 wide) were sized with the NMOS at
  L=0.15. At L=0.18 their output fell 17 to 20 ps slower than it rose (tt).

Doubling the final stages for their loads brought the worst pair to 32 ps (tt), 50 ps (ss_hot),
52 ps (ss_cold) and 22 ps (ff_cold), but the crossings of the phase pairs still moved by up to
38 ps from one corner to another. Pass gates 1.3 to 1.5 times as wide as before, with the splitter
inverters' PMOS 12 % wider, narrowed that spread: from tt to ss_cold, phi1's rising crossing moved 6 ps instead of 20, phi1e's 21 instead of 31, phi2's 12
instead of 19 and phi2e's 9 instead of 23. Each pair was then trimmed with its splitter and final
stage widths so that its crossings sit near the middle of that spread. Note that a wider final
stage on the pass-gate line makes its crossing later, not earlier: the pass gate then charges a
larger gate, and phi1b fell 9 ps later at ss_cold with a stage about 20 % wider. The trim therefore acts
on the inverter line and on the splitter inverters. The comparator clock driver was at L=0.18 in
this version and is back at 0.15 (above).

The clock rows on the extracted core (clkgen bench, signoff sim of c460acd):

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew (ps)
     - Worst pair
     - Gap (ns)
     - Early lead (ns)
     - Slowest edge (ns)
   * - tt
     - 11.6
     - phi1e
     - 17.20
     - 6.24
     - 0.136
   * - ss_hot
     - 13.2
     - phi2e
     - 27.52
     - 9.94
     - 0.177
   * - ss_cold
     - 10.8
     - phi1e
     - 24.59
     - 8.69
     - 0.190
   * - ff_cold
     - 12.5
     - phi1
     - 10.65
     - 3.85
     - 0.105

Every pair stays within 15 ps at the four corners, but not within 10 ps. The spread that is left
comes from the pull-up against pull-down at the final stages. From the final-stage delays we
expect about 1 ps per fF of gate added to one line of the phase pairs (an estimate, not
simulated), so a few micrometres more switch width on one line uses up part of the margin.
The per-edge copy of the deck, run without the bench's ngspice settings (``ngbehavior=hsa`` and the
rest of the ``.spiceinit`` that signoff writes) and saving the nodes before the final stages too,
agreed with the bench within 0.1 ps at tt and 0.8 ps at ss_hot on the first version, but on this
one it read 12.2 ps at ss_hot (dacn) where the bench reads 13.2 ps (phi2e), with single pairs
3 to 6 ps apart. The figures of this section therefore carry a few picoseconds of numerical
uncertainty, which is about the margin left at ss_hot.

The crossed corners of ``benches/crossed.toml`` part NMOS from PMOS further. There the same
version reads 24.2 ps at fs_hot (phi1e, with the DAC pairs at 20 to 22 ps), 9.3 ps at sf_hot,
11.4 ps at fs_cold and 19.7 ps at sf_cold (phi1, with rsts at 15.6 ps), on the extracted core. The
first version read 20.4 ps on phi1 at fs_hot with the schematic loads. We also tried, on a single
pair with lumped loads at all eight corners, a final stage on the pass-gate line whose NMOS gate is
fed through a PMOS-heavy pass gate and whose PMOS gate through an NMOS-heavy one, so that each edge
of that line passes one pull-up and one pull-down. Its crossings spread over 10 to 27 ps, no less
than with the larger pass gate (9 and 21 ps), and its final stage conducts from both rails during
part of each edge, so it is not taken.

Nonlinearity at ss_cold on the extracted core
---------------------------------------------

The extracted core read 80.9 uV of sampled-charge nonlinearity at ss_cold against 23.5 uV on the
schematic. We first suspected the switches that are off in the summing-node dip (XMTVPN, XMTVNN,
XMRCMP, XMRCMN and XMRSUM, all 1/0.15 ``lvt`` with their gates at 0 V). Their channels do not carry
it. We ran the final deck of the linearity bench at ss_cold by hand, with the phase sources of the
extracted-core run, and integrated the drain current of each of the five over phase 2 of every
input. At -0.8 V, where ``sumn`` dips to -0.269 V, the five together pass 0.25 aC, and less at every
other input. One microvolt at the input is 1.5 aC on Cs1, so that is 0.2 uV. On the schematic
core the dip reaches -0.35 V and they pass 4.5 aC, about 3 uV. At -40 C a 1/0.15 ``lvt`` device
with its gate at 0 V and 0.15 V on its drain conducts 6 pA with its source at -0.25 V, 49 pA at
-0.30 V and 0.4 nA at -0.35 V (ss, DC sweep), and the dip lasts some tens of nanoseconds.

Swapping one cell at a time between the two views, and removing parts of the extracted wiring
capacitance, placed the rise in the wiring of ``bm_ota1``:

===================================================================  ==============
Stage 1 cells in the run (ss_cold)                                   Nonlinearity
===================================================================  ==============
Both extracted                                                       80.9 uV
Schematic ``bm_sc1``, extracted ``bm_ota1``                          77.4 uV
Extracted ``bm_sc1``, schematic ``bm_ota1``                          29.0 uV
Both schematic                                                       26.9 uV
Both extracted, ``bm_ota1`` without its 205 wiring capacitances      28.8 uV
Both extracted, each ``bm_ota1`` wiring capacitance averaged with
its mirror image                                                     80.8 uV
Both extracted, without the 65 fF on ``cmfb``                        72.5 uV
Both extracted, without the 142 fF on the CMFB flying-capacitor
nodes and ``vocm``                                                   29.4 uV
===================================================================  ==============

The wiring capacitance on the flying-capacitor nodes of the switched-capacitor CMFB
(``flyoutp``, ``flyoutn``, ``flygatep``, ``flygaten``) and on ``vocm`` accounts for the whole rise,
and a layout with mirror-image wiring would not remove it. The shape is the same in every run.
The error is largest at +0.4 V and changes sign between +0.4 and +0.8 V, and at those inputs x1
still moves in the last fifth of phase 2. At 0 V input it moves by 0.16 mV from 0.8 to 0.98 of
the cycle with the extracted OTA1 and by 0.07 mV with the schematic one. The end-of-phase-2
output common mode also follows the input by 1.2 mV with the extracted OTA1, against 0.3 mV. We
have not yet found how those capacitances couple into that slow part of the settling, so the
fix, in the CMFB of ``bm_ota1`` or its layout, is still open.

The schematic core reads 26.9 uV in the same hand-run deck, close to the 30 uV limit, so the
margin at ss_cold is small even without the layout.

Summing-node dip and the DAC gates to refn
------------------------------------------

The dip comes from the bottom plate of Cs1 that falls to ``refn`` on the largest packet. A 2 kOhm
resistance in series with every DAC gate in the hand-run linearity deck raised the lowest ``sumn``
at ss_cold from -0.269 to -0.213 V, and 5 kOhm raised it to -0.167 V, while the nonlinearity went
from 80.9 to 72.5 and 62.0 uV. The gates to ``refp`` are in the path that the row
``sc1_input_dac_ron`` measures, which reads 9.17 kOhm at ss_cold against 10 kOhm, so we made only
the gates to ``refn`` weaker. Their NMOS went from 4/0.15 to 1/0.3 and their PMOS from 8/0.35 to
1/0.7 (XMDNPN, XMDNPP, XMDPNN, XMDPNP). At the start of the fall the bottom plate is still near 1.3
V, where the PMOS carries most of the current, so the PMOS has to shrink as well. Gates of 1/0.15
and 1/0.35 only reached -0.251 V in the hand-run deck. At ss_cold the new gate has 2.0 kOhm at 0.4 V
(0.27 kOhm before) and 14.8 kOhm at 1.3 V, and the bottom plate still settles with a time constant
near 3 ns. The DAC gates have no dummies, and ``sc1_input_dac_ron`` is unchanged.

The settling bench now also prints ``off_charge_ac``, the charge that the channels of the five off
switches pass during the packet, for each sign. It integrates the drain current of a copy of each
switch held at that switch's terminal voltages, so it gives the same answer on either view. The
figures below come from ``signoff sim signoff/modulator.toml settling`` at the four corners on the
extracted core, after the change. Before it, ss_cold read -0.269 V.

=======  =====================  =====================  ===================
Corner   Lowest summing node    Off-switch charge      Settling residual
=======  =====================  =====================  ===================
tt       0.041 V                0.006 aC               0.0047 %
ss_hot   -0.065 V               0.94 aC                0.0039 %
ss_cold  -0.236 V               0.12 aC                0.0052 %
ff_cold  0.155 V                below 0.001 aC         0.0044 %
=======  =====================  =====================  ===================

At ss_hot the channels pass the most charge even though the dip there is shallow, because the
subthreshold current grows with temperature. That charge is still only 0.6 uV at the input. We
left ``summing_node_low`` at -0.25 V. With these figures the channel charge does not set a
tighter limit, and we did not measure the junctions that the limit was written for.

With the change the nonlinearity reads 5.69 uV at tt, 7.72 uV at ss_hot, 59.7 uV at ss_cold
and 5.35 uV at ff_cold (``signoff sim signoff/modulator.toml linearity`` at the four corners,
extracted core). The slower fall of the bottom plate lowers the ss_cold figure from 80.9 uV, but
the CMFB wiring of ``bm_ota1`` described above keeps it above the 30 uV limit.
At reltol 1e-7 the same bench reads 5.83, 7.85, 59.5 and 5.47 uV (``--at reltol=1e-7``), so no
figure moves by more than 0.19 uV.

OTA1 sinks on the CMFB gate
---------------------------

OTA1 had two of its four folding sinks on ``vbn`` and two on the CMFB gate. The switched-capacitor
CMFB ends every cycle with the gate at ``vbn`` plus the output common-mode error, so the error is
whatever the CMFB half of the sinks needs to make up the difference between the PMOS currents and
the ``vbn`` half. That difference grows at the slow and hot corners, and the output common mode in
the start-up bench sat 47.9 mV from ``vocm`` at ss_hot (limit 50 mV) and 51.8 mV at sf_hot. With
all four sinks on the CMFB gate the same difference needs half the gate step: 28.6 mV at ss_hot and
30.1 mV at sf_hot (startup, extracted core, scratch copy with Ci1 at five units). The common-mode
phase margin stays at 84.7 to 87.8 degrees (loop1 at the four corners). The offset does not move,
since the two halves of each side share one gate.

Nonlinearity at ss_cold and the CMFB phases
-------------------------------------------

On the extracted core the sampled-charge nonlinearity read 80.9 uV at ss_cold against 23.5 uV on the
schematic, and the tt, ss_hot and ff_cold corners stayed near 6 to 10 uV. The final deck of the
linearity bench, rerun by hand at ss_cold with single cells swapped between views, placed the cause.
With the schematic ``bm_sc1`` and the extracted ``bm_ota1`` it read 77.4 uV, with the extracted
``bm_sc1`` and the schematic ``bm_ota1`` 29.0 uV. Removing all 205 wiring capacitors of the extracted
``bm_ota1`` gave 28.8 uV, removing only the 142 fF on the flying-capacitor nodes of the CMFB and on
``vocm`` gave 29.4 uV, and averaging each wiring capacitor with its mirror image left 80.8 uV, so the
size of that wiring matters and not its balance. The off switches on the summing nodes were not the
cause: integrated over phase 2, the five of them passed 0.25 aC together at -0.8 V on the extracted
core, about 0.2 uV at the input.

The CMFB shared its flying capacitors with the OTA1 outputs in phase 2, while OTA1 integrates the
packet. Each share moves the output common mode and, through the wiring, the difference too, and
at ss_cold OTA1 was still settling from it at the end of phase 2 (x1 moved 0.16 mV over the last
fifth of the cycle at 0 V input with the extracted cell, 0.07 mV with the schematic one). The
flying capacitors now share in phase 1, when OTA1 only holds x1 on Ci1, and recharge in phase 2.
The nonlinearity then reads 4.6, 5.1, 6.1 and 6.4 uV at tt, ss_hot, ss_cold and ff_cold, and the common-mode
phase margin 92.2 to 93.7 degrees (``signoff sim`` of linearity and loop1 at the four corners,
extracted core, with Ci1 at seven units, the weaker refn DAC gates and all OTA1 sinks on the CMFB
gate). The stage 2 input samples x1 at the end of phase 1, about 480 ns after the share.

Over 30 mismatch samples at tt the offset reads 1.29 mV sigma on the final circuit (offset, signoff
sim of 5df7d27, extracted core) against 1.15 mV before Ci1, the refn DAC gates, the OTA1 sinks and
the CMFB phases changed. Which of these moved it was not traced.

Offset shares of the OTA1 loads
-------------------------------

The offset row still stands at 1.29 mV sigma against 1.0 mV, so we split the computed offset of
OTA1 by device. Each device gets its own Vt sigma from the Pelgrom constant of its model,
A_Vt / sqrt(W L m), with A_Vt = 3.356 mV um for ``nfet_01v8`` and 5.856 mV um for ``pfet_01v8``.
These are the kit's Vt matching constants in its global model parameters (``sw_mm_vth0_...``), and
its FET models scale them by 1/sqrt(W L m) for each device. A load device turns its Vt error
into a current error gm dVt, which the pair cancels with an input step of gm dVt / gm_pair, so its
share is its sigma times gm / gm_pair. A cascode moves its source node instead, and the branch
current changes only through the conductance of the devices on that node, so its g_eff is that
conductance (degenerated by the cascode's own gm and gmbs) and not its gm. The tail moves both sides
alike and has no share. A group's share is the root-sum-square over all of its devices on both
sides, and the total is the root-sum-square of the groups.

The operating point is the held phase 2 point of the loop1 bench at tt on the schematic cells.
``make offsetshares`` runs ``signoff sim signoff/modulator.toml loop1 --corner tt --schematic``,
prints the gm, Id, gds, gmbs and Vds of every device after the deck's ``op`` in a copy of the
deck, runs that copy with ``ngspice -b`` and hands the output to ``python3 -m measure.offset_shares``,
which reads the sizes from ``bm_ota1`` and the constants from the kit. The rule records the table
with every device.

=============  ============  ========  =======  =====  =====  ======  ========  ==========  =====
Group          Devices       W/L (um)  Id (uA)  gm/Id  gm     g_eff   Vt sigma  Per device  Share
\                                               (1/V)  (uS)   (uS)    (mV)      (mV)        (mV)
=============  ============  ========  =======  =====  =====  ======  ========  ==========  =====
Input pair     XM1, XM2      150/2     19.37    15.3   296.2  296.2   0.338     0.338       0.478
NMOS sinks     XMS1 to XMS4  30/2      19.42    16.5   320.3  320.3   0.433     0.469       0.937
PMOS sources   XMP1, XMP2    40/2      19.47    10.5   204.5  204.5   0.655     0.452       0.639
NMOS cascodes  XMC1, XMC2    30/1      19.47    19.1   371.8  5.21    0.613     0.011       0.015
PMOS cascodes  XMC3, XMC4    45/1      19.47    13.8   269.0  1.79    0.873     0.005       0.007
Tail           XMT           80/2      38.73    10.5   408.5  none    0.463     none        none
Total                                                                                       1.231
=============  ============  ========  =======  =====  =====  ======  ========  ==========  =====

The computed total of 1.23 mV comes from the schematic at tt, and the 1.29 mV it is set against
comes from 30 mismatch samples of the offset bench on the extracted core at tt. A sigma from 30
samples is itself uncertain by about 13 %, so the two agree within that. The last two columns are
referred to the input. The sinks give the largest share, because there are four of them, each with a
fifth of the area of a pair device and a little more gm. The cascodes add next to nothing.

The tail carries 38.7 uA at 0.29 V Vsd in this run, not the 30 uA that the comment in ``bm_ota1``
gave, and the comment now says so. No device size was changed.

The next attempt at the offset row is to double the length of the sinks and the sources at the same
W/L (60/4 and 80/4), with the bias diodes following as in the section "Offset of the first
integrator" so the currents stay put. At the same gm that would halve both shares and bring the
total to about 0.74 mV, with the pair then the largest share. It has not been made or simulated.

Flipped reset synchroniser in the stage 1 fixture
-------------------------------------------------

The offset and resonator benches ran the stage 1 fixture with the default trapezoidal integration
and steps of up to 20 ns. With ``rst`` held high from t = 0 (extracted core, ss_hot), one 1.3 ns
step at a rising edge of the comparator clock took ``master1`` of the reset synchroniser from
1.62 V to 0.15 V, ``rsts`` fell for one cycle and x1 integrated one DAC packet (143 mV, 1 V times
Cs1/Ci1). While ``rst`` is high both pass gates of that flop pass a 1, so the circuit cannot do this,
and the point-to-point ringing that followed is the trapezoidal signature. In an offset sample
such a flip shorts x1 inside a window and spoils the sample without a trace.

Every deck that holds ``bm_clkgen`` now includes ``benches/solver.spice``: gear, KLU and the latch
step control of the whole-modulator runs, at the default tolerances. The offset and resonator
benches print ``rsts_extra_edges``, the edges of ``rsts`` other than the one release in the cycle
the bench asks for (``measure/rsts.py``), with rows at 0 (``offset_reset_edges`` in every sample,
``resonator_reset_edges``). The settling benches already refused a release away from its cycle,
and the linearity bench now refuses one too. The clock generator bench keeps its own fine steps
(trtol 1, reltol 1e-4), and a flipped flop there changes the number of ``rsts`` edges that it
counts, so its measures fail.

Device bypass stays out of the fixture decks. On one mismatch sample of the offset bench at tt
(release at cycle 16, 8-cycle windows) the drifts at 0 and 1 mV of input lay 0.101 mV a cycle
apart with gear and bypass, 0.150 mV without bypass and 0.150 mV with trapezoidal integration at
reltol 1e-4, against 0.143 mV from Cs1/Ci1 alone. Bypass keeps a device's last currents and charges
while its terminals move less than the tolerance, and here lost a third of the charge of the 1 mV
input. The sample read 1.618 mV with bypass, 0.971 mV without and 0.968 mV in the tight trapezoidal
reference. The default trapezoidal setting read 1.052 mV and flipped the synchroniser in the same
run (``rsts_extra_edges`` = 1). The whole-modulator decks keep bypass, because their figures are
held by the loop and moved by less than their margins with it (the sine by 0.12 mVrms, above).

Before its first clock edge the synchroniser's flop holds whatever state the operating point left.
In the resonator run at tt it started low and rose 8 ns into the first cycle, when the comparator
clock first rose. That edge is the flop taking ``rst``, not a flip, so the count starts one clock
period into the run and ``rsts`` must be high there.

Glitch filter and second flop of the reset synchroniser
-------------------------------------------------------

The glitch filter on ``reset2`` was added after ``rsts`` spiked for about 1 ns at a comparator clock
edge in whole-modulator runs at reltol 1e-3 and 3e-4. With ``rst`` steady, both pass gates of each
latch pass the same level, so nothing in the circuit can move ``reset2``. The spikes were the
solver's, like the flip above, and the filter only hid them. The second flop and the hold delay in
front of it were there against metastability. At 1.024 MHz a metastable master has half a period
to resolve before the slave passes it on, far more than a second flop adds, so the synchroniser is
now one flop, and the filter, the hold delay and the second flop are gone (26 devices of 202).
``rsts`` now falls at the first rising edge of the comparator clock after ``rst`` has been taken
low, so the benches take ``rst`` low in the middle of the phase 2 before the cycle they call the
release.

With the solver setting, no stray ``rsts`` edge showed in any run listed in these notes. The
clock rows did not move: 13.17 ps of skew (ss_hot), 10.64 ns of gap and 3.85 ns of early lead
(ff_cold), 0.191 ns for the slowest edge (ss_cold), and 2.3 to 9.4 ps on the ``rsts`` pair (clkgen,
``signoff sim`` at the four corners). The power bench at tt took 213.9 s of CPU for its 48 cycles
against 230.9 s for the two-flop generator, run side by side (7.4 % less).

A larger truncation tolerance in the whole modulator
----------------------------------------------------

The CPU of a whole-modulator cycle is the largest item of the sign-off run, so we tried to loosen
the truncation-error tolerance with the latch step control rescaled to keep its short steps. Each
setting ran the power bench's deck for 80 cycles at 0.2 FS, and every decision after the release
was checked against the sign of x2 where the comparator clock crosses VDD/2, wherever x2 was 0.5 mV
or more (63 cycles a run, ``measure.comparator``).

==================================================  ============  ===============================
Setting                                             Newton (tt)   Decisions against x2
==================================================  ============  ===============================
trtol 7 (default), step control as in the decks     100 %         none at tt and ff_cold
trtol 14, frequencies times 2^(1/3)                 71 %          2 at ff_cold (6.8 and 22.4 mV)
trtol 20, frequencies times 20/7 to the 1/3         60 %          1 at tt (0.8 mV), 6 at ff_cold
trtol 28, frequencies times 4^(1/3)                 48 %          1 at tt (1.3 mV), 19 at ff_cold
trtol 20 and 28, short steps also through the       56 %, 46 %    2 at tt (1.0 to 2.9 mV),
StrongARM's evaluation                                            7 and 12 at ff_cold
==================================================  ============  ===============================

At ff_cold the wrong decisions reached 173 mV of x2, and at trtol 28 the set-reset latch also
changed while the comparator clock was low. The decks stay at the default tolerance.

A deck with ``.meas`` lines and a ``.control`` section that calls ``run`` simulates twice in batch
mode: once in the control section and once more for the measures. No bench has both. The offset and
resonator benches took their measures into their control sections when they gained one.

Shorter fixture runs
--------------------

Without device bypass the fixture costs more a cycle, so we tried shorter runs, each against the
run it would replace at tt (gear, no bypass, the latch step control). Two mismatch samples of the
offset bench read 0.950 and 1.129 mV with 4-cycle windows against 0.971 and 1.123 mV with 8-cycle
windows, and over 30 samples the sigma read 0.998 mV with 4-cycle windows (clean-clone run E of
the README) and 0.992 mV with 8 (``signoff sim`` of the same circuit). Both meet the 1.0 mV row,
but by less than the windows move a sample, so the bench keeps 8-cycle windows, which read within
0.01 mV of 16 (first offset note). A release at cycle 8 instead of 16 was refused: the x1 common
mode still lay 111 mV from ``vocm`` where the first window starts (17 to 24 mV after 16 cycles),
and the second sample read 4.12 mV. The bench prints that distance with a row at 100 mV
(``offset_start_cm``).

The offset row is met on the final circuit with the accurate setting: 0.992 mV sigma over 30
samples at tt (extracted core), against 1.29 mV from the trapezoidal default with its flips and
its error of about 0.08 mV a sample (above). The margin is under 1 %, while a sigma from 30 samples
is good to about 13 %, so the OTA1 load resize of the share table stays the next step.

The resonator bench keeps its two 32-cycle windows. With 16-cycle windows g read 0.000343 against
0.000377 at tt and 0.000288 against 0.000323 at ff_cold, and with 16-cycle windows after a release
at cycle 24 it read 0.000339 at tt. A tenth of the row's margin is 0.000018, so g depends on the
window length more than that, and the longer window stays.

The sine starts from its operating point with eight cycles of reset, as the DC runs do, instead of
32, which were the minimum from power-up that the start-up bench covers.

The settling residuals fell with the solver setting: 0.0003 to 0.0008 % over the four corners
(settling and settling_swing, ``signoff sim``, extracted core) against 0.0078 to 0.0118 % with the
trapezoidal default. A run at reltol 1e-4 without the step control read 0.00047 and 0.00012 % at
tt against 0.00031 and 0.00004 %, so the residual now sits at the solver's floor, far below the
0.05 % limit, and the older figures were the trapezoidal integration's.

Start of the linearity bench
----------------------------

The linearity bench passed the settled values of its first run into ``.ic`` and printed a figure
whatever they were. At ss_hot and reltol 1e-7 it read 82.4 uV from a start with both OTA1 outputs at
1.618 V, a state that the circuit does not have: started from both rails with ``rst`` high, the
fixture came back to the clocked common mode within 10 to 15 cycles. The bench now fails when
``rsts`` falls in the settling run, when x1p and x1n settle or start the integrations more than
1 mV apart, when the settled x1 common mode lies more than 100 mV from ``vocm``, when a log shows a
transient operating point (``benches/simulate.tcl``), and when ``rsts`` in the edge run switches
anywhere but at the release and the assertion that it asks for (``measure/phases.py``). The clocked
OTA1 output common mode lies 23 to 54 mV from ``vocm`` over the corners, so 100 mV passes the
circuit's own error. The settled common mode read 19 to 26 mV from ``vocm`` at the four corners.

The edge run dropped the latch step control: at reltol 1e-4 its switched source stopped the run
with a time step too small at the first clock edge, and 0.5 ns steps at that tolerance follow the
latches, as the ``rsts`` check shows.

At reltol 1e-7 (``make tolerance``, ``doc/records/linearity_tolerance.txt``) the bench reads 4.71,
5.32, 5.68 and 6.26 uV at tt, ss_hot, ss_cold and ff_cold, against 4.60, 5.27, 6.07 and 6.88 uV at
its own 1e-6 (clean-clone run E of the README), so no corner moves by more than 0.62 uV.

Low-frequency noise of the first integrator
-------------------------------------------

The thermal estimate of the noise bench folds the white noise sampled in both phases into the band.
The 1/f noise of OTA1 lies in the band already and is larger. In phase 2 the OTA1 input noise
appears across Cs1 and adds to the sampled charge as the input does, and in phase 1 the top plates
sit on ``vicm``, so nothing cancels it. The bench now runs two more ``.noise`` analyses at the held
phase 2 point, from 1 Hz to 31.25 Hz and from 31.25 Hz to 4 kHz, and counts the noise across Cs1
whole, without the 1/128 of the thermal estimate. 31.25 Hz is the lowest bin that the SNDR
measurement counts in a 2^16-point record at 1.024 MHz. The bench prints four more figures, all
referred to the input:


Figure                 Meaning
=====================  ==========================================================================
``flicker_inband_uv``  Noise across Cs1 from 1 Hz to 4 kHz, the 1/f noise and the white floor of
                       the same point together, in uVrms
``flicker_record_uv``  The same from 31.25 Hz to 4 kHz, in uVrms
``flicker_uv_1hz``     k of a spectrum k^2/f with the power of ``flicker_record_uv`` over
                       31.25 Hz to 4 kHz, in uV/sqrt(Hz)
``flicker_corner_hz``  Frequency where k^2/f meets the white in-band density of the thermal
                       estimate, ``inband_uv`` / sqrt(4 kHz)
=====================  ==========================================================================

The kit's flicker noise falls as about f^-0.86 at this point (0.87 from 1 to 10 Hz, 0.82 near
4 kHz), not as 1/f. A 1/f spectrum through the density at 1 Hz (4.93 uV/sqrt(Hz) at tt, 85 C) would
give only 10.9 uVrms over the record band against the 16.7 uVrms of the analysis, so the model's
k^2/f is matched to the record band instead. Below 31.25 Hz that form overstates the noise, but the
SNDR measurement does not count it there. The white floor makes 1.4 % of the power over the record
band, and the thermal estimate counts it as well.

The figures below come from ``signoff sim`` of the noise bench at e7cbdb7 with the extracted core,
once at 85 C as the ``noise_inband`` row runs it and once at each corner's own temperature
(``--at temp``). At 85 C ss_cold is the same point as ss_hot.

==============  ==========  ==============  ==============  ============  ===========
Corner          inband_uv   flicker_inband  flicker_record  flicker 1 Hz  Corner (Hz)
==============  ==========  ==============  ==============  ============  ===========
tt, 85 C        13.44       19.68           16.75           7.60          1280
ss_hot, 85 C    12.83       19.79           16.84           7.65          1421
ss_cold, 85 C   12.83       19.79           16.84           7.65          1421
ff_cold, 85 C   14.01       19.51           16.60           7.54          1157
tt, 27 C        12.14       18.70           15.93           7.23          1418
ss_cold, -40 C  9.81        17.29           14.73           6.69          1859
ff_cold, -40 C  10.77       17.10           14.56           6.61          1506
==============  ==========  ==============  ==============  ============  ===========

The noise figures are in uVrms and the 1 Hz density in uV/sqrt(Hz). The two low-band analyses add
about 2 s of CPU to the 48 s of the bench at tt (``rusage``), and the bench's other figures are
unchanged to the last printed digit at tt, ss_hot and ff_cold.

To see which devices set it, we ran scratch copies of the bench's deck at tt, ss_hot and ff_cold,
85 C, with a noise summary of every device. The OTA1 sinks give 92 % of the power over the record
band at each of them. The shares at tt are:

================================  ===============  ==========  ===========  ============
Group                             Drawn fingers    Per finger  Group        Record band
\                                                  (uVrms)     (uVrms)      share
================================  ===============  ==========  ===========  ============
NMOS sinks, XMS1 to XMS4          8 x 15/2         6.61        18.70        91.6 %
PMOS sources, XMP1 and XMP2       4 x 20/2         2.26        4.53         4.3 %
Input pair, XM1 and XM2           16 x 18.75/2     0.91        3.64         2.8 %
Cascodes, tail, switches, rest                     under 0.2   under 0.4    under 0.1 %
White floor                                                                 1.4 %
================================  ===============  ==========  ===========  ============

Finger and group figures are from 1 Hz to 4 kHz. The tail moves both sides alike and gives next to
nothing. As for the offset, a load's input-referred share goes with (gm / gm_pair)^2 over its gate
area, and a sink has a fifth of the area of a pair device with a little more gm. Per device, a sink
gives 13 times the 1/f power of a pair device. Area and gm account for a factor of about 6, and
the rest lies in the kit's flicker model of the two device types at their bias.

This matters for the SNDR. Adding the ideal quantisation noise at the peak (15 uVrms at 0.42 Vrms,
from the budgets of the architecture), the thermal estimate and 10 uV of distortion in quadrature
gives 85.4 dB at tt, 85 C, and adding ``flicker_record_uv`` takes it to 83.5 dB (83.5 to 84.4 dB
over the rows of the table). This is a sum by hand, not a model result, but the peak SNDR row can
only be judged with the 1/f noise in the model. Loads at twice the length and the same W/L, as
proposed for the offset, would cut the 1/f power of the sinks and sources by four at the same gm.
Scaling the shares above, that computes to about 8.9 uVrms over the record band at tt, 85 C; it has
not been simulated. Chopping OTA1 would remove it.

Power-up state of the synchroniser in the linearity edges run
-------------------------------------------------------------

``make plainswitch`` stopped at tt on the copy of bm_sc1 without dummies: the edges run of the
linearity bench found rsts rising in cycle 0 before its release in cycle 3 and its assertion in
cycle 5. The run starts from the operating point with rst high, and the one flop of the
synchroniser takes the state that the operating point leaves until the first rising clk edge loads
the asserted reset. On that copy it started low; on the dummied circuit it had always started high.
The circuit did what it should, and the check was the fault: ``measure/phases.py`` now counts rsts
edges from the first rising clk edge on, as ``measure/rsts.py`` already did for the offset and
resonator benches, and fails when rsts is not high there (test ``test_power_up_state``). The settled
run of the bench already judged rsts from one period on.

With that, ``make plainswitch`` ran whole (``doc/records/plainswitch.txt``, schematics): without
the dummies 1.24, 9.70, 9.03 and 1.48 uV at tt, ss_hot, ss_cold and ff_cold, with them 1.75, 10.39,
6.68 and 1.87 uV. Only at ss_cold do the dummies lower the nonlinearity of the nine-input bench;
at the other corners the copy without them reads 0.4 to 0.7 uV lower. Every figure is a twentieth to
a third of the 30 uV row, so at this input range the charge that the dummies cancel is not what
sets the nonlinearity.

Real-number model and its parameters
------------------------------------

The model (``model/bm_modulator.sv``) runs the loop equations of the plan in loop units, with the
coefficients of the drawn capacitors. One unit of x1 is 2 Cs1/Ci1 x 1 V = 0.286 V across the OTA1
outputs and one unit of x2 is 2 Cs2b/Ci2 x 1 V = 0.300 V across the OTA2 outputs, 1.05 times the x1
unit as the resonator bench takes it for g. Stage 2 samples x1 on Cs2a = 212 fF, so its x1
coefficient is 0.505 where the plan has 0.5. A finite OTA gain becomes a leak and a packet scale
from the charge at the summing node, and 1/f noise is a sum of 21 one-pole sources, three a decade
from 0.1 Hz, scaled to the density at 1 Hz that the noise bench prints (``flicker_uv_1hz``, the
k of k^2/f that holds the .noise power over the SNDR record's band). Icarus and Verilator give the
same bits; the sweeps run in Verilator (5.5 s of CPU for eleven 2^16-point runs against 277 s in
Icarus).

The parameters come from short runs of the transistor blocks at the bench's own corner, through
``benches/blocks.tcl``. The model bench takes the OTA gains (``ota1_gain.sp`` with bm_ota1 and with
bm_ota2), g from the resonator deck with 16-cycle windows, and the thermal and 1/f estimates of the
noise deck. That set costs about 7.5 CPU-minutes at tt under load, of which the resonator is about
three quarters. The settling error, the injection nonlinearity (a cubic fitted to the nine steps of
the linearity deck at reltol 1e-5) and the offset (the offset deck at the nominal point) take about
24 CPU-minutes more (31.4 in all at tt, under load) and move the SNDR by less than its noise, so
the model bench leaves them at their ideal values and says so in its output, and
``--at full=1`` takes them. On the final circuit at tt the full set read a settling error of
1.9e-6, p2 = -6.4e-6, p3 = -1.7e-5 and an offset of -2.2e-5 FS (-0.022 mV, beside the -0.021 mV
that the transistor sine gave), and a peak SNDR of 85.89 dB against 85.92 dB with the lean set
(2^16 points, the same seed; run by hand through ``benches/blocks.tcl`` with the header and netlist
of the tt model run, because ``signoff sim`` stopped it at its 30-minute limit while the clean-clone
run shared the machine). ``make sndr`` this time took the lean parameter files of the four-corner
run below. The
agreement runs take the OTA gains alone: in the noise-free model a 256-cycle mean from reset moves
by at most 2/256 between g = 0 and 0.0008 and between OTA gains of 50 and 75 dB, a third of the
6/256 row, while a resonator run would add a quarter to each DC run.

The resonator deck needs its long windows. With 4-cycle windows after an 8-cycle reset it read g =
0.000132 at tt, with 16-cycle windows after 16 cycles 0.000343; the bench's 32-cycle windows read
9 % above 16 (earlier note). Each window starts where x2 reverses in phase 2 of the last cycle of
the one before, so a short window carries a share of that cycle and of the settling after the
release. The linearity deck at reltol 1e-5 read 5.44 uV at tt against 4.60 uV for the bench at
1e-6 and 4.71 uV at 1e-7 (run G); its cubic gave p2 = 5.7e-6 and p3 = -3.5e-5, in FS, which put
the third harmonic of a -3 dBFS tone some 100 dB below it.

At tt the model bench gave a peak SNDR of 84.5 dB at -3 dBFS with the 1/f term and 87.0 dB (at -4 dBFS) without
it (2^16 points, ``signoff sim``, lean set, extracted core before the OTA1 load resize). The OTA
gains move it little: in the model, OTA2 at 50, 40, 30 and 20 dB gives 84.6, 84.5, 83.2 and 77.5 dB
and OTA1 at 50 to 30 dB stays within 84.6 to 85.0 dB, so the row rests on the noise of the first
integrator, of which the 1/f part of the OTA1 loads is the largest share.

With the OTA1 loads at twice their length (Offset, fourth attempt) the model bench read, at the
four corners (``signoff sim``, lean set, extracted core of the final drawing):

=========  ==========  ==========  =========  ==================  ============  =================
Corner     OTA1 gain   OTA2 gain   g          1/f at 1 Hz         Peak SNDR     Without 1/f
=========  ==========  ==========  =========  ==================  ============  =================
tt         79.8 dB     74.7 dB     0.000342   3.90 uV/sqrt(Hz)    85.9 dB       86.2 dB
ss_hot     76.8 dB     72.2 dB     0.000397   4.14 uV/sqrt(Hz)    85.9 dB       86.1 dB
ss_cold    82.0 dB     76.0 dB     0.000398   3.54 uV/sqrt(Hz)    86.3 dB       86.9 dB
ff_cold    82.3 dB     76.6 dB     0.000286   3.56 uV/sqrt(Hz)    85.8 dB       86.7 dB
=========  ==========  ==========  =========  ==================  ============  =================

The 1/f density at tt fell from 7.23 to 3.90 uV/sqrt(Hz), and the 1/f term now costs 0.2 to 0.9 dB
where it cost 2.5 dB. Across seeds of the noise the peak moves by about 0.6 dB, so the four corners
are alike within that, and the row is met by 1.8 dB at its worst corner.
=======
Offset, fourth attempt
----------------------

The OTA1 loads now run at twice the length with the W/L they had. The sources are 80/4, and each
side has 120/4 of sink, so every load keeps its current density and its Vdsat while its Vt sigma
halves. ``make offsetshares`` computes 0.747 mV in all: 0.478 mV from the pair, 0.472 mV from the
sinks and 0.326 mV from the sources (loop1 held point, tt, schematic), against 1.231 mV before.

Each side's sink is split into 90/4 on ``cmref`` and 30/4 on the CMFB gate. For a given total width
at one length and current density, the sum of (gm sigma_Vt)^2 over the parts goes with the total
width, so the split does not move the offset share.

Load references
~~~~~~~~~~~~~~~

An L = 4 device on the L = 2 diodes of ``vbp`` and ``vbn`` does not carry its W/L share of the diode
current, and moving those diodes to L = 4 would move every other mirror on them (the OTA1 tail,
OTA2, the comparator tail and the ``vicm`` replica). The OTA1 loads therefore get references of
their own inside ``bm_ota1``, at their length and current density, and ``vbp`` and ``vbn`` are
unchanged.

======  ==========  ===================================  ==========================
Device  Size (um)   Connection                           Current
======  ==========  ===================================  ==========================
XMRP    16/4 PMOS   diode on ``vbpload``, the source     4 uA, a fifth of a source
                    gate line
XMRPN   8/2 NMOS    gate on ``vbn``, feeds XMRP          4 uA
XMRN    24/4 NMOS   diode on ``cmref``                   a tenth of the sink current
XMRNT   8/2 PMOS    gate on ``vbp``, feeds XMRN          a tenth of the tail
XMRNP   16/4 PMOS   gate on ``vbpload``, feeds XMRN      a tenth of both sources
======  ==========  ===================================  ==========================

The CMFB charges its flying capacitors to ``vocm`` minus a reference in phase 2 and puts them
across the sense capacitors in phase 1. At equilibrium no charge moves, so the output common mode
settles at ``vocm`` plus the difference between the CMFB gate and that reference, whatever the loop
gain. With ``vbn`` as the reference, that difference was the gap between the gate voltage of the
sinks (0.647 uA per um of W at L = 2) and that of the ``vbn`` diode (0.50 uA per um). The reference
is now ``cmref``, the gate of the sink replica, and three quarters of the sinks take it too, so the
CMFB gate only trims what the replica misses.

We first put all four sinks, at 60/4, on the CMFB gate, which then held about 5.4 pF against 0.3 pF
of sense capacitors. The stage 1 fixture starts from an operating point with the OTA1 outputs near
0.02 V and the CMFB gate at 0.88 V, and the flying capacitors pulled the gate down by only about
20 mV a cycle. At the end of cycle 17, one cycle after the release, the x1 common mode still sat
at 0.19 V against a ``vocm`` of 0.9 V, so the settling_swing bench measured its packets with the
common mode 0.55 V low (deck of the settling_swing run at tt, schematic, rerun by hand with the
common mode printed every cycle). With half of the sink width on ``cmref`` the common mode reached
0.876 V at the end of cycle 17, and with a quarter on the CMFB gate 0.903 V, within 10 mV of
``vocm`` from the end of cycle 14 on. That quarter has the gate area of the four 30/2 sinks
before, about 1.4 pF.

Common-mode error of the loop benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

loop1 and loop2 print ``ota1_cm_error_mv`` and ``ota2_cm_error_mv``, the output common mode against
``vocm`` at the ends of the phase 2 of cycles 9 to 12, the value of largest magnitude with its sign.
In these benches x1 moves by one packet a cycle from the release on and reaches -1.64 V at the held
point, where the output cascodes have left saturation, so only the four ends within +/-0.6 V count.
Over the same ends the circuit before the change read 34.3 mV at tt (loop1 deck, schematic, by
hand).

The first drawing of the resized cell kept the CMFB switches at the right end of each device group
and the CMFB capacitors at the left end of the cell, so the flying-capacitor tracks and ``cmfb`` ran
along most of the longer row. On the extracted cell the error read 25.2, 23.5, 27.6 and 29.0 mV at
tt, ss_hot, ss_cold and ff_cold (loop1), and at tt it grew by about 6 mV with every 143 mV packet
of x1, while the schematic trace stayed flat. The couplings of those tracks were unequal: ``cmfb``
to ``outn`` 19.4 fF against 8.7 fF to ``outp``, ``flygaten`` to ``flyoutn`` 17.4 fF against 7.3 fF
from ``flygatep`` to ``flyoutp``, and 13.2 fF across from ``flygatep`` to ``flyoutn``, against 150 fF
sense and 75 fF flying capacitors. Both switch groups now sit together under their capacitors, and
the same couplings are 10.0 and 7.6 fF, 6.6 and 4.6 fF, and 2.6 fF (extraction of
``signoff run signoff/core.toml``). The cell is 20437 um2 with 1184 fF of wiring capacitance, DRC
clean and LVS matched.

Figures
~~~~~~~

Over 30 mismatch samples at tt the offset reads 0.612 mV sigma against the 1.0 mV row, and 0.992 mV
before the change (offset bench, ``signoff sim`` with ``--samples 30``, extracted core of the first
drawing above; the later drawing moved only CMFB switches and wiring). The computed 0.747 mV lies
within the 13 % uncertainty of a 30-sample sigma. On the final drawing the clean-clone run of
2a0a809 (run I) read 0.808 mV over the 30 samples of the row. Sample by sample the two runs do not
follow each other (sample 2 reads -0.256 mV on the first drawing and -1.902 mV on the final one),
so each sample drew other mismatch values, most likely because the redraw renumbered the extracted
devices, and the two figures are two estimates of the same sigma. Their spread is larger than the 13 % of one
estimate, so the offset is best put at 0.6 to 0.8 mV; the row is met by 19 % in run I. The x1 common mode lies at most 13.9 mV from
``vocm`` where the first drift window starts (row ``offset_start_cm``, 100 mV), and no sample shows
a stray ``rsts`` edge.

The rows touched by the change, from ``signoff sim`` at each corner on the extracted core of the
final drawing unless noted:

======================================================  ========  ========  ========  ========  ==========
Figure (bench)                                          tt        ss_hot    ss_cold   ff_cold   Row
======================================================  ========  ========  ========  ========  ==========
OTA1 output common-mode error (loop1)                   11.2 mV   10.8 mV   15.0 mV   14.4 mV   none yet
OTA1 phase margin (loop1)                               83.0 deg  85.5 deg  83.8 deg  80.7 deg  55 deg min
OTA1 common-mode phase margin (loop1)                   93.0 deg  92.4 deg  92.4 deg  93.4 deg  45 deg min
OTA1 tail margin (loop1)                                137 mV    179 mV    136 mV    121 mV    50 mV min
OTA2 output common-mode error (loop2)                   43.1 mV   39.0 mV   45.3 mV   48.0 mV   none yet
OTA1 gain at x1 = +/-0.6 V (ota1_swing, first drawing)  79.3 dB   73.5 dB   80.6 dB   80.8 dB   66 dB min
Sampled-charge nonlinearity (linearity)                 4.85 uV   5.54 uV   5.52 uV   6.71 uV   30 uV max
Settling residual (settling)                            0.0002 %  0.0019 %  not run   not run   0.05 % max
Lowest summing node (settling)                          0.066 V   -0.036 V  not run   not run   -0.25 V min
Settling residual on the swing (settling_swing)         0.0006 %  0.0021 %  not run   not run   0.05 % max
======================================================  ========  ========  ========  ========  ==========

The common-mode crossover fell from 10.8 MHz (tt, schematic, before) to 2.0 to 2.5 MHz, with the
same gate area on the CMFB node as before but a quarter of the sink gm behind it, and the margin
stays above 92 degrees. On the schematic, loop1 reads 4.1, -7.5 and 6.8 mV of common-mode error at
tt, ss_hot and ss_cold, so the 10 to 15 mV of the extracted cell are still mostly wiring. OTA2
keeps ``vbn`` as its CMFB reference and reads the error that OTA1 had. On the schematic,
``ota1_swing`` reads 79.5, 73.7 and 80.7 dB and ``settling_swing`` at most 0.00016, 0.00058 and
0.00012 % at tt, ss_hot and ss_cold.

The start-up, power and noise benches have not been run on the resized cell, nor the settling
benches at ss_cold and ff_cold. One start-up run on the first drawing at ss_hot read 3.3 mV for
OTA1 and 16.3 mV for OTA2 against 50 mV. The load references draw about 12 uA more from the
supply.

Stretch row
~~~~~~~~~~~

The stretch row asks 0.5 mV, and the pair alone computes to 0.478 mV, so the loads cannot reach it
on their own. A pair of twice the area (600 um2 a device) with the loads at four times their former
length computes to 0.44 mV by the method of the share table, taking the pair's gm as unchanged.
That is 12 % under the row, within the 13 % uncertainty of a sigma from 30 samples. It costs twice
the pair capacitance on the summing nodes, which lowers the feedback factor in phase 2 and slows
the settling, four times the load area again, and about 20 pF of sink gate, whose quarter on the
CMFB gate alone would be the 5 pF that held the start back above. Chopping OTA1 at its input and
output instead moves its offset out of the band, together with the flicker noise of the sinks, and
leaves the mismatch of the chopper switches' charge injection, which the dummy switches and the
matched clock pairs already address for the sampling switches of ``bm_sc1``. It needs two more
switch sets inside the first integrator's loop and their clock lines, each with its skew. We would
take chopping for the stretch row rather than a larger pair.

Model against the transistors
-----------------------------

The tone bench runs the sine through the transistors and, in a second process beside it, the
model's block runs at tt and the model on the same stimulus (8 reset cycles, 640 cycles of 0.5 FS
at 2 kHz with phase 0 at the release), both through ``measure/tone.py``. Before the OTA1 load
resize the transistors read 0.2475 mVrms of residual and the model 0.2930 mVrms, a gap of
0.045 mVrms against the 0.1 mVrms of the row ``tone_model_gap`` (``signoff sim`` of the tone bench
at tt, extracted core, 63 minutes under load). The model's second and third harmonics (0.028 and
0.078 mV) lie beside the transistors' (0.024 and 0.088 mV), so both are mostly the shaped
quantisation noise of a 640-cycle record rather than distortion.

One DC run at 0.5 FS and tt (``signoff sim`` of agree, same circuit) gave the same 256-cycle mean
for both, 0.49219 FS; the figure ``mean_gap`` is their difference as printed, so its resolution is
1e-6 FS. A first try of the agreement runs failed because their header carries ``.param dc`` for
the DC input, and the OTA gain deck wrote its sources as ``dc 0 ac 0.5``, which ngspice read with
the parameter's value; the deck now gives the DC value without the keyword.

The OTA gain deck holds its output common mode with a fixed current into the CMFB gate, not at
``vocm``, and with the resized loads it settles 0.10 to 0.17 V above VDD/2 at ss_hot and ss_cold.
A first check that refused more than 0.1 V from VDD/2 stopped the model bench there; it now refuses
an output in the outer quarters of the supply, where a stage would be railed.

The planted fault ``sinks_short`` draws the OTA1 sinks and their replica at L = 1 um with the same
W/L, in the schematic and the layout alike, so LVS matches (``signoff run signoff/core.toml`` on
the patched copy: SIGNOFF PASS). The model bench at ss_hot then reads a 1/f density of 14.5
uV/sqrt(Hz) against 4.1, and a peak SNDR of 81.0 dB against 85.9 dB, so the row catches it.

Wrong decisions after the OTA1 load resize
------------------------------------------

The clean-clone run of 2a0a809 (run I), the first whole-modulator runs on the resized OTA1, found
one decision against x2 in the sine at tt (cycle 536 decided low with x2 at +6.6 mV at the
comparator clock edge) and one in the DC run at 0.5 FS and tt (cycle 120 decided high at -6.2 mV);
the other eleven DC runs decided none. On the circuit before the resize the sine and every DC run
decided none (runs E and H, and the sine and the 0.5 FS DC run at tt of this work). The sine's
residual rose from 0.2475 to 0.398 mVrms and its offset from 0.013 to 0.113 mV with that one
decision, and the gap to the model (0.288 mVrms) to 0.109 mVrms, over the 0.1 mVrms of its row.

The comparator bench decides inputs down to 10 uV right with steps of at most 0.5 ns, and 6 mV is
far above anything it misses, so the suspects are the solver setting of the whole-modulator decks
(default tolerances with device bypass, which W5 showed can flip a decision when loosened) and an
x2 that is still moving at the comparator clock edge, which the check reads at the edge itself. The
cause was not traced in this work: it needs a rerun of the two cycles with short steps and without
bypass, and x2 read through the evaluation. The three rows stand on the pending list until then.
The DC means were not moved by it (0.0078 FS at most, the same as before).
