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

Every figure below is from the schematic: ngspice on the hand-written cells with estimated wire
loads, at the corners of the specification (tt 1.8 V 27 C, ss_hot 1.62 V 85 C, ss_cold 1.62 V
-40 C, ff_cold 1.98 V -40 C). None is from the extracted layout of the first integrator, whose
figures at tt are compared in the design notes, or from the model, which does not exist yet. The runs are marked CI for `bash .ci/run` on a clean clone of commit d6c62eb (the benches and
cells of this commit, apart from a keyword in the bench clock that stopped the DC runs), sim for a
`signoff sim` of the named bench on this commit. The noise figure is an estimate from `.noise` in both phases, because
ngspice has no periodic noise analysis.

| Row | Limit | Worst | Corner | Margin | Run | Status |
|---|---|---|---|---|---|---|
| Whole modulator, 0.5 FS 2 kHz sine, residual after sinc3 by 32 | 2.0 mVrms | 1.09 mVrms | tt | 0.91 mVrms | CI, tone | met |
| Sine amplitude (own row) | 0.475 to 0.525 FS | 0.4995 FS | tt | 0.025 FS | CI, tone | met |
| Sine offset, second harmonic, late residual (own rows) | 1 mV, 0.2 mV, 1.0 mVrms | 9.9 mV, 0.96 mV, 1.09 mVrms | tt | missed | CI, tone | pending |
| Late dout changes in the sine (own row) | 0 | 0 | tt | | CI, tone | met |
| Whole modulator, bitstream mean from reset at -0.5, 0, 0.5 FS | 0.0234 FS | 0.0547 FS | ss_cold | missed | sim, agree | pending |
| Late dout changes in the DC runs (own row) | 0 | 0 in all twelve runs | every corner | | sim, agree | met |
| In-band thermal noise at 85 C, input-referred (estimate) | 18 uVrms | 15.2 uVrms | ss_hot | 2.8 uVrms | CI, noise | met |
| Offset sigma, 30 samples | 1.0 mV | 1.09 mV | tt | missed | CI, offset | pending |
| Sampled-charge nonlinearity, nine inputs across +/-0.8 V | 30 uV | 23.4 uV | ss_cold | 6.6 uV | CI, linearity | met |
| First-integrator settling residual, largest packet, both signs | 0.05 % | 0.0118 % | ss_hot | 0.038 % | CI, settling | met |
| First-integrator settling residual, full-scale packet ending at x1 near +/-0.9 V (own row) | 0.05 % | 0.0252 % | ss_hot | 0.025 % | sim, settling_swing | met |
| OTA1 gain with x1 held at +/-0.9 V (own row) | 66 dB | 44.7 dB | ss_hot | missed | sim, ota1_swing | pending |
| OTA1 phase margin, differential / common mode | 55 / 45 deg | 80.4 / 83.1 deg | ff_cold / ss_cold | 25.4 / 38.1 deg | CI, loop1 | met |
| OTA2 phase margin, differential / common mode | 55 / 45 deg | 81.3 / 78.1 deg | ff_cold / ss_hot | 26.3 / 33.1 deg | CI, loop2 | met |
| Output common mode 40 us after a 10 us supply ramp | 50 mV | 38.0 mV | ss_cold | 12.0 mV | CI, startup | met |
| OTA1 input common mode after the release, first eight phase 2 (own row) | 50 mV | 12.3 mV | ss_cold | 37.7 mV | CI, startup | met |
| Supply power | 300 uW | 194.5 uW | tt | 105.5 uW | CI, power | met |
| Resonator g on the transistors (own row) | 0.0002 to 0.0006 | 0.000320 to 0.000519 | ff_cold, ss_hot | 0.000081 | CI, resonator | met |
| Comparator: wrong decisions, late changes, 10 uV to 1 mV held (own rows) | 0, 0 | 0, 0 | every corner | | CI, comparator | met |
| Clock pair skew (own row) | 15 ps | 9.74 ps | ss_cold | 5.3 ps | CI, clkgen | met |
| Non-overlap gap, early lead, slowest edge (own rows) | 5 ns, 3 ns, 2 ns | 10.6 ns, 3.80 ns, 0.159 ns | ff_cold, ff_cold, ss_cold | 5.6 ns, 0.80 ns, 1.84 ns | CI, clkgen | met |
| OTA1 and OTA2 tail margin (own rows) | 50 mV | 134.3 / 131.1 mV | ff_cold | 84.3 / 81.1 mV | CI, loop1, loop2 | met |
| Lowest summing node on the largest packet (own row) | -0.25 V | -0.322 V | ss_cold | missed | CI, settling | pending |
| Peak SNDR in 4 kHz, model | 84 dB | model not built | | | | pending |

The DC row went from 0 to 0.0078 FS at every corner (first cut) to 0.0547 FS at ss_cold after the
matched clock pairs and the KLU solver came in. Its cause is not found yet, and the row is on the
pending list. The other corners read at most 0.0156 FS (tt), 0.0078 FS (ss_hot, ff_cold). The sine runs with
every comparator decision resolved (design notes) and took about 65 minutes of CPU. The DC, start-up and power runs use gear with device bypass, which does not resolve the
decisions on x2 below a few millivolts. The clocked output common mode of both OTAs at the end of
phase 2 lies 16 to 29 mV from `vocm` (loop1, loop2). The switch gates reach at most 7.7 kOhm at
ss, 1.62 V, -40 C (`make ron`, recorded in `doc/records/switch_ron.txt`).

## Use

The project needs ngspice 45 with the sky130A models under `PDK_ROOT`, Python 3 with NumPy, Tcl,
GNU make and the sign-off command `signoff`, which runs every bench at every corner and holds each
figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

    make typ      # the whole transistor modulator at typical: a 2 kHz sine, sinc3 by 32, residual
    make check    # the measurement tests, then signoff run on each configuration in signoff/

`.ci/run` installs what is missing and runs `make check`, which fails on a failed test or on SIGNOFF
FAIL. `make corners`, `make crossed`, `make mismatch` and `make ron` run what stays out of CI and
record their output in `doc/records/`. `make crossed` runs the short benches of every block at the
corners of `benches/crossed.toml`, which cross process, supply, temperature and the passives beyond
the four locked corners. `make layout` draws `bm_sc1` and `bm_ota1` into `build/layout`, and
`make lvs` and `make pex` extract and match them. `make signoff` and `make check` build the layout
first, because the benches of `signoff/modulator.toml` simulate its extracted netlist. `make sndr`,
`make decim` and `make plainswitch` belong to parts that are not built yet and fail with a one-line
reason.

## Where things are

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `bm_sc1`, `bm_ota1`, `bm_sc2`, `bm_ota2`, `bm_comp`, `bm_clkgen`, `bm_bias`, and the parents `bm_integ1`, `bm_integ2`, `bm_modulator` |
| `benches/` | plain ngspice decks, the command benches (`agree.tcl`, `linearity.tcl`), the shared testbench sources and the crossed corners |
| `measure/` | sampling of `dout`, sinc3, the sine and harmonic fits, the bitstream mean, comparator decisions, the copy of the clock edges and the straight-line fit |
| `signoff/` | the locked corners and rows, the project's configuration and its pending list |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design notes and the CI time budget |

Not built yet, and listed in `signoff/pending`: the real-number model,
the sinc3 decimator and its flow, the datasheet, and the faults that come with those parts.
