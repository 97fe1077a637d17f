# balancedmodulator

balancedmodulator is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for a bridge-sensor readout on SKY130 (sky130A, 1.8 V devices). It is designed for 84 dB
peak SNDR in a 4 kHz band at a 1.024 MHz clock (OSR 128), with no offset trim, from 1.62 to 1.98 V
and -40 to 85 C. Every sampling switch is a CMOS transmission gate whose NMOS and PMOS carry
half-size dummies on both sides, driven on the opposite phase, and the top-plate (virtual-ground)
switches open on early phases, so the charge that the switches leave behind hardly depends on the
input. Every block is hand-written SPICE on the kit's devices.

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

## Results

The figures below come from ngspice at the corners of the specification (tt 1.8 V 27 C, ss_hot
1.62 V 85 C, ss_cold 1.62 V -40 C, ff_cold 1.98 V -40 C). Every bench that holds `bm_sc1` or
`bm_ota1` simulates their extracted layout (C only, `make layout`), marked extracted; the other
cells are schematics. The loop and noise benches drive the switches from bench phase sources and
hold the OTA1 from the extracted netlist. The noise figure is an estimate from `.noise` in both
phases, because ngspice has no periodic noise analysis. No figure in the table comes from the model.
Each row names its run:

- E: the clean-clone CI run of commit a41b6ba (`bash .ci/run`, empty HOME), the final circuit.
  It ended red only on a pending row that its own figure had cleared (the offset row).
- F: `signoff sim` of the offset bench with 8-cycle windows on the same circuit, as the bench
  stands now (run E had 4-cycle windows, design notes).
- G: `make tolerance`, the linearity bench at reltol 1e-7 on the same circuit.
- H: the clean-clone CI run of commit 66e5a05, the benches as they stand: green (111 passed), with
  SIGNOFF OPEN on the model's two rows only. It gave every figure of E again and the offset of F.

| Row | Limit | Worst | Corner | Margin | View | Run | Status |
|---|---|---|---|---|---|---|---|
| Whole modulator, 0.5 FS 2 kHz sine, residual after sinc3 by 32 | 2.0 mVrms | 0.247 mVrms | tt | 1.75 mVrms | extracted | E | met |
| Sine amplitude (own row) | 0.475 to 0.525 FS | 0.4996 FS | tt | 0.025 FS | extracted | E | met |
| Sine offset, second harmonic, late residual (own rows) | 1 mV, 0.2 mV, 1.0 mVrms | 0.013 mV, 0.024 mV, 0.148 mVrms | tt | 0.99 mV, 0.18 mV, 0.85 mVrms | extracted | E | met |
| Whole modulator, bitstream mean from reset at -0.5, 0, 0.5 FS | 0.0234 FS | 0.0078 FS | tt -0.5 FS | 0.0156 FS | extracted, twelve runs | E | met |
| dout changes late or while the comparator clock is low, sine and DC runs (own rows) | 0 | 0 | every run | | extracted | E | met |
| Decisions against the sign of an x2 of 0.5 mV or more, sine and DC runs (own rows) | 0 | 0 | every run | | extracted | E | met |
| In-band thermal noise at 85 C, input-referred (estimate) | 18 uVrms | 14.0 uVrms | ff_cold | 4.0 uVrms | extracted | E | met |
| Offset sigma, 30 samples | 1.0 mV | 0.992 mV | tt | 0.008 mV | extracted | F, H | met |
| The same with 4-cycle windows | 1.0 mV | 0.998 mV | tt | 0.002 mV | extracted | E | met |
| Stray reset edges, start common mode, every offset sample (own rows) | 0, 100 mV | 0, 24.4 mV | tt | 75.6 mV | extracted | E, F | met |
| Sampled-charge nonlinearity, nine inputs across +/-0.8 V | 30 uV | 6.88 uV | ff_cold | 23.1 uV | extracted | E | met |
| The same at reltol 1e-7, ten times the bench's tolerance | | 6.26 uV | ff_cold | | extracted | G | moves 0.05 to 0.62 uV |
| First-integrator settling residual, largest packet, both signs | 0.05 % | 0.00078 % | ss_hot | 0.049 % | extracted | E | met |
| Settling residual of a full-scale packet from x1 near 0.35 V to near 0.6 V (own row) | 0.05 % | 0.00078 % | ss_hot | 0.049 % | extracted | E | met |
| OTA1 gain with x1 held at +/-0.6 V (own row) | 66 dB | 70.8 dB | ss_hot | 4.8 dB | extracted | E | met |
| Lowest summing node on the largest packet (own row) | -0.25 V | -0.233 V | ss_cold | 0.017 V | extracted | E | met |
| OTA1 phase margin, differential / common mode | 55 / 45 deg | 81.8 / 92.2 deg | ff_cold / ff_cold | 26.8 / 47.2 deg | extracted | E | met |
| OTA2 phase margin, differential / common mode | 55 / 45 deg | 82.3 / 78.1 deg | ff_cold / ss_hot | 27.3 / 33.1 deg | schematic | E | met |
| Output common mode 40 us after a 10 us supply ramp | 50 mV | 29.4 mV | ff_cold | 20.6 mV | extracted | E | met |
| OTA1 input common mode after the release, first eight phase 2 (own row) | 50 mV | 5.3 mV | ss_hot | 44.7 mV | extracted | E | met |
| Supply power | 300 uW | 198.3 uW | tt | 101.7 uW | extracted | E | met |
| Resonator g on the transistors (own row) | 0.0002 to 0.0006 | 0.000323 to 0.000434 | ff_cold | 0.000123 | extracted | E | met |
| Stray reset edges in the resonator bench (own row) | 0 | 0 | every corner | | extracted | E | met |
| Comparator: wrong decisions, late and unclocked changes, 10 uV to 1 mV held (own rows) | 0, 0, 0 | 0, 0, 0 | every corner | | schematic, reltol 1e-5 | E | met |
| Clock pair skew (own row) | 15 ps | 13.2 ps | ss_hot | 1.8 ps | extracted loads | E | met |
| Non-overlap gap, early lead, slowest edge (own rows) | 5 ns, 3 ns, 2 ns | 10.6 ns, 3.85 ns, 0.191 ns | ff_cold, ff_cold, ss_cold | 5.6 ns, 0.85 ns, 1.81 ns | extracted loads | E | met |
| OTA1 and OTA2 tail margin (own rows) | 50 mV | 114.4 / 130.7 mV | ff_cold / ff_cold | 64.4 / 80.7 mV | extracted / schematic | E | met |
| OTA1 gain at zero output difference, drawn core alone | 66 dB | 74.5 dB | ss_hot | 8.5 dB | extracted, signoff/core.toml | E | met |
| Decimator: mismatched words, unknown bits after reset (Icarus and Verilator) | 0, 0 | 0, 0 | | | RTL | E | met |
| Decimator setup and hold slack, slow and fast corners, 5 % derate | 0 ns | 427.4 / 0.16 ns | slow / fast | 0.16 ns | routed, sky130hd | E | met |
| Decimator route violations | 0 | 0 | | | routed, sky130hd | E | met |
| Model against transistors, bitstream means | 0.0234 FS | model not built | | | | | pending |
| Peak SNDR in 4 kHz, model | 84 dB | model not built | | | | | pending |

The offset row is met by under 1 %, while a sigma from 30 samples is good to about 13 %, so the
OTA1 load resize stays the next step. It read 1.29 mV before the stage 1 fixture was run without
device bypass and with a solver setting that follows the reset synchroniser (design notes). The
crossed corners of `make crossed` (recorded in `doc/records/crossed_corners.txt`, before the
first-integrator and clock changes) missed the clock skew at fs_hot and sf_cold, which is on the
pending list; it has not been rerun since. The clocked output common mode of OTA1 at the end of
phase 2 lies 23 to 54 mV from `vocm` (loop1, run E) and that of OTA2 22 to 28 mV (loop2, run E). The switch
gates reach at most 7.7 kOhm at ss, 1.62 V, -40 C (`make ron`, recorded in
`doc/records/switch_ron.txt`).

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
FAIL. On 8 cores `make check` took 77 minutes (run H below). `make typ` was not timed alone: its sine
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
runs, or any given as `PARAMS_TT` and `PARAMS_WORST`, for example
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
| `doc/` | design review, design notes, the decimator and the CI time budget |

Not built yet, and listed in `signoff/pending`: the model bench, which runs the blocks for the
model's parameters, the datasheet, and the fault that comes with the model.
