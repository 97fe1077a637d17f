# balancedmodulator

balancedmodulator is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for a bridge-sensor readout on SKY130 (sky130A, 1.8 V devices). It is designed for 84 dB
peak SNDR in a 4 kHz band at a 1.024 MHz clock (OSR 128), with no offset trim, from 1.62 to 1.98 V
and -40 to 85 C. Every sampling switch is a CMOS transmission gate whose NMOS and PMOS carry
half-size dummies on both sides, driven on the opposite phase, and the top-plate (virtual-ground)
switches open on early phases, so the charge that the switches leave behind hardly depends on the
input. Every block is hand-written SPICE on the kit's devices.

## Results

The figures below come from ngspice at the corners of the specification (tt 1.8 V 27 C, ss_hot
1.62 V 85 C, ss_cold 1.62 V -40 C, ff_cold 1.98 V -40 C). Every bench that holds `bm_sc1` or
`bm_ota1` simulates their extracted layout (C only, `make layout`), marked extracted; the other
cells are schematics. The noise figures are estimates from `.noise` in both phases, because ngspice
has no periodic noise analysis. The peak SNDR comes from the real-number model, whose parameters
the model bench takes at each corner from short runs of the transistor blocks. Every row with its
margin is in [the datasheet](doc/datasheet.rst). Each figure names its run:

- I: the clean-clone CI run of commit 2a0a809 (`bash .ci/run`, empty HOME), the final circuit, with
  the OTA1 loads at twice their length.
- J: `signoff sim` of the model bench at the four corners on the same circuit (the same figures as
  run I prints).
- K: `make sndr` on the parameter files of run J at tt and ff_cold, 2^18 points.
- L: `make plainswitch`, the linearity bench on the schematics with and without the dummy switches.

| Row | Limit | Worst | Corner | View | Run | Status |
|---|---|---|---|---|---|---|
| Peak SNDR in 4 kHz, with the 1/f noise of the first integrator | 84 dB | 85.8 dB | ff_cold | model | I, J | met |
| The same without the 1/f term, and at 2^18 points | | 86.1 dB; 85.8 dB | ss_hot; ff_cold | model | J; K | |
| Model against transistors, 256-cycle bitstream means at -0.5, 0, 0.5 FS | 0.0234 FS | 0.0078 FS | tt, ss_hot, ff_cold | model, extracted | I | met |
| Model against transistors, sine residual gap (own row) | 0.1 mVrms | 0.109 mVrms | tt | model, extracted | I | pending |
| Whole modulator, 0.5 FS 2 kHz sine, residual after sinc3 by 32 | 2.0 mVrms | 0.398 mVrms | tt | extracted | I | met |
| Whole modulator, bitstream mean from reset at -0.5, 0, 0.5 FS | 0.0234 FS | 0.0078 FS | ss_cold | extracted, twelve runs | I | met |
| Decisions against the sign of an x2 of 0.5 mV or more, sine and DC runs (own rows) | 0 | 1 and 1 | tt | extracted | I | pending |
| In-band thermal noise at 85 C, input-referred (estimate) | 18 uVrms | 14.1 uVrms | ff_cold | extracted | I | met |
| In-band 1/f noise, 31.25 Hz to 4 kHz, 85 C (estimate, stretch row) | 12 uVrms | 9.1 uVrms | tt | extracted | I | met |
| Offset sigma, 30 samples, untrimmed | 1.0 mV | 0.808 mV | tt | extracted | I | met |
| Sampled-charge nonlinearity, nine inputs across +/-0.8 V | 30 uV | 6.71 uV | ff_cold | extracted | I | met |
| First-integrator settling residual, largest packet, both signs | 0.05 % | 0.0019 % | ss_hot | extracted | I | met |
| Lowest summing node on the largest packet (own row) | -0.25 V | -0.224 V | ss_cold | extracted | I | met |
| OTA1 phase margin, differential / common mode | 55 / 45 deg | 80.7 / 92.4 deg | ff_cold / ss_cold | extracted | I | met |
| OTA2 phase margin, differential / common mode | 55 / 45 deg | 82.3 / 78.1 deg | ff_cold / ss_hot | schematic | I | met |
| OTA1 / OTA2 clocked output common-mode error (own rows) | 25 mV | 15.0 / 48.0 mV | ss_cold / ff_cold | extracted / schematic | I | met / pending |
| Output common mode 40 us after a 10 us supply ramp | 50 mV | 19.8 mV | ss_cold | extracted | I | met |
| Supply power | 300 uW | 223.6 uW | tt | extracted | I | met |
| Decimator: mismatched words and unknown bits after reset, recorded and model bitstreams | 0, 0 | 0, 0 | | RTL | I | met |

The sine and one DC run at tt each decided one cycle against an x2 of about 6 mV on the resized
circuit, where every run of the circuit before had decided none; the cause is not traced yet, and
the two rows and the sine's gap to the model stand on the pending list (design notes, "Wrong
decisions after the OTA1 load resize"). OTA2 keeps `vbn` as its common-mode reference, so its error
stays over the 25 mV row, also pending. The offset read 0.612 mV on the first drawing of the
resized OTA1 and 0.808 mV on the final one, with other mismatch draws. The model leaves the
settling error, the injection nonlinearity and the offset at their ideal values in the sign-off run
for CPU; with them it gave 85.89 dB at tt against 85.92 dB (design notes). The crossed corners of
`make crossed` were not rerun since the clock generator and the first integrator changed.
## Block diagram

```
             refp refn                               Cr (-g x2, crossed)
                |                           +-------------------------------+
                v                           v                               |
 inp inn --> bm_sc1 ==> bm_ota1 --x1--> bm_sc2 ==> bm_ota2 --x2--+--> bm_comp --> dout
             (Cs1, Ci1, dummy-         (Cs2a, Cs2b, Ci2)                            |
              compensated TGs)                                                    |
                ^                           ^                                     |
 clk rst --> bm_clkgen: phi1/phi1e, phi2/phi2e, DAC gates from dout, rsts <------+
 ibias   --> bm_bias: vicm (replica of the input pair), vocm = VDD/2, cascode biases
```

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | common mode 0.9 V, +/-0.8 V differential in use, +/-1.0 V full scale |
| refp, refn | input | 1.4 V and 0.4 V |
| clk | input | 1.024 MHz; high is phase 1 (sample) |
| rst | input | active high, at least 32 clock cycles from power-up |
| ibias | input | 2 uA into the pin |
| dout | output | 1 when the input is positive; valid from 60 ns after the rising clk edge |

## Use

The project needs ngspice 45 with the sky130A models under `PDK_ROOT`, Python 3 with NumPy, Tcl,
GNU make and the sign-off command `signoff`, which runs every bench at every corner and holds each
figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.
The decimator needs Icarus Verilog 13 and Verilator 5 for its testbench and the OpenROAD flow
scripts under `FLOW_HOME` with the sky130hd libraries for its flow.

    make typ      # the whole transistor modulator at typical: a 2 kHz sine, sinc3 by 32, residual
    make check    # the measurement tests, then signoff run on each configuration in signoff/

`.ci/run` installs what is missing and runs `make check`, which fails on a failed test or on SIGNOFF
FAIL. On 8 cores `make check` took 138 minutes in run I, with up to three other simulations beside it for its first hour, and ended red on three rows now pending. `make typ` was not timed alone: its sine
took 2474 s of CPU in run E with seven other runs beside it, so allow about 40 minutes.
Every rule that simulates the drawn core draws it first (`make layout`) when its GDS files are
missing or older than `layout/core.tcl`.

`make corners`, `make tolerance`, `make crossed`, `make mismatch`, `make ron`, `make offsetshares`
and `make plainswitch` run what stays out of CI and record their output in `doc/records/`.
`make tolerance` runs the linearity bench at reltol 1e-7, ten times its own tolerance.
`make plainswitch` runs the linearity bench on a copy of `bm_sc1` without its dummy switches and on
the dummied schematic, side by side. `make crossed` runs the short benches of every block at the
corners of `benches/crossed.toml`, which cross process, supply, temperature and the passives beyond
the four locked corners. `make offsetshares` splits the computed offset of OTA1 by device. `make
layout` draws `bm_sc1` and `bm_ota1` into `build/layout`, and `make lvs` and `make pex` extract and
match them. `make decim` runs the sinc3 decimator's testbench and its flow, and `make bits` records
the testbench's transistor bitstream again.

`make sndr` runs the real-number model (`model/bm_modulator.sv`, in Verilator) over 2^18 cycles a
run, at amplitudes from -60 to -1 dBFS near 250 Hz and at the peak near 2 kHz, at tt and at the worst
corner (`WORST_CORNER`, ff_cold unless given), with and without the 1/f term. It also sweeps g at tt
and checks that the noise-free model toggles at zero input. It records the figures in
`doc/records/sndr.txt` and draws `doc/sndr_amplitude.png` and `doc/model_spectrum.png`
(matplotlib, installed by the rule when missing). It takes the parameter files of the model bench's
runs with the full parameter set (`--at full=1`, about 30 CPU-minutes a corner, which an idle
machine keeps inside the bench's 30-minute limit), or any given as `PARAMS_TT` and `PARAMS_WORST`;
run K took those of run J. For example
`make sndr PARAMS_TT=tests/cases/model_params.txt PARAMS_WORST=tests/cases/model_params.txt`, which
takes about 3 CPU-minutes.

## Where things are

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `bm_sc1`, `bm_ota1`, `bm_sc2`, `bm_ota2`, `bm_comp`, `bm_clkgen`, `bm_bias`, and the parents `bm_integ1`, `bm_integ2`, `bm_modulator` |
| `benches/` | plain ngspice decks, the command benches (`agree.tcl`, `linearity.tcl`, `decim_bench.tcl`), the decimator's testbench, the shared testbench sources and the crossed corners |
| `rtl/`, `flow/` | the sinc3 decimator and its OpenROAD flow on sky130hd |
| `model/` | the real-number model, its testbench, the Tcl procedures that compile and run it and sweep its SNDR, and the script of `make sndr` |
| `measure/` | sampling of `dout`, sinc3, the sine and harmonic fits, the SNDR of bit files, the bitstream mean, comparator decisions against x2, stray edges of the synchronised reset, the copy of the clock edges, the straight-line fit, the offset shares, the decimator's bit file, the flow's reports and the CPU budget of a sign-off folder |
| `signoff/` | the locked corners and rows, the project's configuration and its pending list |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review, design notes, the decimator, the CI time budget, the plots and the scripts that draw them, and the records of the make rules |

What is not met or not built is listed in `signoff/pending`, which CI prints.
