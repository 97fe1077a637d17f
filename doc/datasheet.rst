balancedmodulator datasheet
===========================

balancedmodulator is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for a bridge-sensor readout on SKY130 (sky130A, 1.8 V devices). It converts a
differential input of up to +/-0.8 V at a 1.024 MHz clock into a bitstream whose 4 kHz band, after
decimation by 128, carries the signal. Every sampling switch is a CMOS transmission gate whose NMOS
and PMOS carry half-size dummies on both sides, driven on the opposite phase, and the
virtual-ground switches open on early phases, so the charge that the switches leave behind hardly
depends on the input. No block is trimmed: offset and gain error below are untrimmed figures.

The IP holds the switched-capacitor network of each integrator (``bm_sc1``, ``bm_sc2``), two
PMOS-input folded-cascode OTAs with switched-capacitor common-mode feedback (``bm_ota1``,
``bm_ota2``), a preamplifier and StrongARM latch (``bm_comp``), the non-overlapping clock generator
with early phases and the reset synchroniser (``bm_clkgen``) and the bias (``bm_bias``). The first
integrator (``bm_sc1`` and ``bm_ota1``) is drawn; the other blocks are schematics. A sinc3
decimator by 128 (``rtl/bm_sinc3.sv``, ``doc/decimator.rst``) goes with it as synthesisable RTL.

Ports
-----

========== ========= ==================================================================
Port       Direction Level
========== ========= ==================================================================
vdd, vss   supply    1.62 to 1.98 V
inp, inn   input     common mode 0.9 V, +/-0.8 V differential in use, +/-1.0 V full scale
refp, refn input     1.4 V and 0.4 V (1.0 V differential), through at most 100 Ohm a line
clk        input     1.024 MHz, 50 % duty; high is phase 1 (sample)
rst        input     active high; the integrators are shorted while it is high
ibias      input     2 uA into the pin
dout       output    1 when the input is positive; valid from 60 ns after the rising clk edge
========== ========= ==================================================================

Operating conditions
--------------------

================================ ============================================
Condition                        Value
================================ ============================================
Supply                           1.62 to 1.98 V
Temperature                      -40 to 85 C
Clock                            1.024 MHz
Signal band, oversampling ratio  4 kHz, 128
Full scale (1 FS)                1.0 V differential, the reference difference
dout load                        20 fF (the decimator's input)
================================ ============================================

Performance
-----------

The table below holds every row of the specification and of the project, as the sign-off run
named in its first line printed it. "Extracted core" means the bench simulated the drawn and
extracted ``bm_sc1`` and ``bm_ota1`` (C only) with the other blocks as schematics, "schematic" a
bench that holds no drawn cell, and "model" the real-number model whose parameters the same run
took from short transistor runs of the blocks at each corner. The noise figures are estimates
from ``.noise`` and kT/C, because ngspice has no periodic noise analysis. Stretch rows are printed
and gate nothing.

.. include:: datasheet_table.rst

Peak SNDR
---------

The SNDR comes from the real-number model (``model/bm_modulator.sv``), which runs the loop
equations with the drawn capacitors and takes at each corner the DC gain of both OTAs, the
resonator coefficient g as the resonator bench measures it, and the thermal and 1/f noise
estimates of the first integrator. The sign-off run leaves the settling error, the injection
nonlinearity and the offset at their ideal values to save CPU; ``make sndr`` takes them too and
gives the same peak within its noise (below). The record is 2^16 points with a Hann window, the
tone coherent near 250 Hz, and every bin from 31.25 Hz to 4 kHz that is not the tone counts as
noise or distortion, harmonics included.

=========  ==========================  ====================  ======================
Corner     Peak SNDR, with 1/f noise   Without the 1/f term  Near 2 kHz, with 1/f
=========  ==========================  ====================  ======================
tt         85.9 dB at -4 dBFS          86.2 dB               85.4 dB
ss_hot     85.9 dB at -3 dBFS          86.1 dB               87.4 dB
ss_cold    86.3 dB at -4 dBFS          86.9 dB               86.3 dB
ff_cold    85.8 dB at -3 dBFS          86.7 dB               87.0 dB
=========  ==========================  ====================  ======================

These are run J (``signoff sim`` of the model bench at the four corners, 2^16 points), which run I
repeats. Over 2^18 points (run K, ``make sndr``) the peak reads 85.9 dB at tt and 85.8 dB at
ff_cold, and sweeping g from 0.0002 to 0.0008 at tt gives 85.5, 85.6, 85.3, 85.1, 84.1, 83.2 and
82.9 dB, so the drawn g of 0.0003 to 0.0004 sits on the flat part. With the settling error, the
injection nonlinearity and the offset taken as well, the peak at tt read 85.89 dB against 85.92 dB
(design notes). The noise of the model comes from a fixed seed, and across seeds the peak moves by
about 0.6 dB. The stretch row (87 dB) is missed at every corner.

.. image:: sndr_amplitude.png

.. image:: model_spectrum.png

Both plots are drawn by ``make sndr`` (``doc/sndr_plot.py``) from ``doc/records/sndr.txt``.

Noise
-----

The thermal figure of the noise row is an estimate: the noise across Cs1 from ``.noise`` at the
held phase 1 and phase 2 points, referred to the input and folded into the band as sampled kT/C
noise. At 85 C it reads 13.5 uVrms at tt and 14.1 uVrms at ff_cold (run I, row limit 18 uVrms). The
1/f noise of the first integrator, also from ``.noise`` at the phase 2 point and counted whole
because it lies in the band, reads 10.7 to 10.8 uVrms from 1 Hz to 4 kHz and 9.1 uVrms from 31.25 Hz
(the lowest bin of a 2^16-point record) at 85 C. Its 1/f density at 1 Hz is 4.1 uV/sqrt(Hz), and it
meets the thermal density of the band at 345 to 407 Hz (run I). The OTA1 sinks give about nine
tenths of it (design notes, "Low-frequency noise of the first integrator"). A bridge signal near DC
sees this 1/f noise in full; chopping, below, moves it out of the band.

Offset and gain error
---------------------

Both are untrimmed. The input-referred offset of the first integrator has a sigma of 0.808 mV over
30 mismatch samples at tt (run I; 0.612 mV on the first drawing of the resized OTA1, with other
mismatch draws, so 0.6 to 0.8 mV). Its systematic part at the nominal point is -0.022 mV (offset
deck at tt, design notes). The gain error of the whole modulator on the 0.5 FS, 2 kHz sine is
-0.10 % at tt (run I, after the droop of sinc3 by 32 is removed); no mismatch run of the gain was
made.

The 0.5 mV stretch row is out of reach of the load resize alone, because the input pair gives
0.48 mV by itself. A pair of twice the area would compute to 0.44 mV at twice the summing-node
capacitance and about 20 pF of sink gate. The IP takes chopping of the first integrator for the
stretch row and for sub-millivolt offset, which moves the OTA1 offset and the 1/f noise of its
loads out of the band; it is not built.

Nonlinearity and the plain-switch comparison
--------------------------------------------

The sampled-charge nonlinearity is the largest deviation of nine first-integrator steps across
+/-0.8 V from their best straight line: 4.85, 5.54, 5.52 and 6.71 uV at tt, ss_hot, ss_cold and
ff_cold on the extracted core (run I, row limit 30 uV). The linearity bench at reltol 1e-7, ten times
its own tolerance, moved the figures by 0.05 to 0.62 uV on the circuit before the OTA1 resize
(``doc/records/linearity_tolerance.txt``).

``make plainswitch`` runs the same bench on the schematics with every dummy switch of ``bm_sc1``
taken out (run L, ``doc/records/plainswitch.txt``):

=========  ===================  ================
Corner     Without dummies      With dummies
=========  ===================  ================
tt         1.24 uV              1.75 uV
ss_hot     9.70 uV              10.39 uV
ss_cold    9.03 uV              6.68 uV
ff_cold    1.48 uV              1.87 uV
=========  ===================  ================

Only at ss_cold do the dummies lower the nonlinearity of this bench; at the other corners the copy
without them reads 0.4 to 0.7 uV lower. Every figure is a twentieth to a third of the row, so over
this input range the charge that the dummies absorb does not set the nonlinearity. These runs were
made on the schematics before the OTA1 resize.

.. image:: linearity.png

Drawn by ``python3 doc/linearity_plot.py`` from the linearity runs named in the plot.

Layout
------

.. image:: layout_core.png

``bm_sc1`` (left) and ``bm_ota1`` (right) as ``make layout`` draws them, from
``$PYTHON_EXE doc/layout_core.py``. ``bm_sc1`` takes 47072 um2 and ``bm_ota1`` 20437 um2 (run I, ``signoff/core.toml``, DRC clean and
LVS matched).

Open items
----------

``signoff/pending`` lists what is not met. In run I: one decision against an x2 of about 6 mV in
the sine and in one DC run at tt, and with it the sine's gap to the model (0.109 against 0.1 mVrms),
not traced yet; the OTA2 output common-mode error of 39 to 48 mV against 25 mV, whose fix (a sink
replica as its CMFB reference, as OTA1 has) is not built; the clock skew at the crossed corners; the
CPU budget of the sign-off run; and the model's settling, injection and offset parameters, which the
sign-off run leaves ideal.
