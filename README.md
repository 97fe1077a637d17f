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
cells are schematics. Every figure below comes from the clean-clone CI run of commit 41a3a42
(`bash .ci/run` with an empty HOME, in this session), which ran every row at every corner; the
drawn core's OTA1 gain comes from `signoff/core.toml` in the same run. The loop and noise benches
drive the switches from bench phase sources and hold the OTA1 from the extracted netlist. The
noise figure is an estimate from `.noise` in both phases, because ngspice has no periodic noise
analysis. No figure comes from the model, which does not exist yet.

| Row | Limit | Worst | Corner | Margin | View | Status |
|---|---|---|---|---|---|---|
| Whole modulator, 0.5 FS 2 kHz sine, residual after sinc3 by 32 | 2.0 mVrms | 0.262 mVrms | tt | 1.74 mVrms | extracted | met |
| Sine offset, second harmonic, late residual (own rows) | 1 mV, 0.2 mV, 1.0 mVrms | 0.165 mV, 0.105 mV, 0.258 mVrms | tt | 0.83 mV, 0.095 mV, 0.74 mVrms | extracted | met |
| dout changes late or while the comparator clock is low, sine and DC runs (own rows) | 0 | 0 | every run | | extracted | met |
| Whole modulator, bitstream mean from reset at -0.5, 0, 0.5 FS | 0.0234 FS | 0.0078 FS | tt | 0.0156 FS | extracted, twelve runs | met |
| In-band thermal noise at 85 C, input-referred (estimate) | 18 uVrms | 14.1 uVrms | ff_cold | 3.9 uVrms | extracted | met |
| Offset sigma, 30 samples | 1.0 mV | 1.15 mV | tt | missed | extracted | pending |
| Sampled-charge nonlinearity, nine inputs across +/-0.8 V | 30 uV | 80.9 uV | ss_cold | missed | extracted (23.5 uV on the schematic before) | pending |
| First-integrator settling residual, largest packet, both signs | 0.05 % | 0.0087 % | ff_cold | 0.041 % | extracted | met |
| Settling residual of a full-scale packet ending at x1 near +/-0.9 V (own row) | 0.05 % | 0.0148 % | tt | 0.035 % | extracted | met |
| OTA1 gain with x1 held at +/-0.9 V (own row) | 66 dB | 44.6 dB | ss_hot | missed | extracted | pending |
| Lowest summing node on the largest packet (own row) | -0.25 V | -0.269 V | ss_cold | missed | extracted | pending |
| OTA1 phase margin, differential / common mode | 55 / 45 deg | 80.8 / 86.9 deg | ff_cold / ss_cold | 25.8 / 41.9 deg | extracted | met |
| OTA2 phase margin, differential / common mode | 55 / 45 deg | 81.3 / 78.1 deg | ff_cold / ss_hot | 26.3 / 33.1 deg | schematic | met |
| Output common mode 40 us after a 10 us supply ramp | 50 mV | 47.9 mV | ss_hot | 2.1 mV | extracted | met |
| OTA1 input common mode after the release, first eight phase 2 (own row) | 50 mV | 3.2 mV | ss_hot | 46.8 mV | extracted | met |
| Supply power | 300 uW | 198.0 uW | tt | 102.0 uW | extracted | met |
| Resonator g on the transistors (own row) | 0.0002 to 0.0006 | 0.000347 to 0.000457 | ss_hot | 0.000143 | extracted | met |
| Comparator: wrong decisions, late and unclocked changes, 10 uV to 1 mV held (own rows) | 0, 0, 0 | 0, 0, 0 | every corner | | schematic, steps of at most 0.5 ns | met |
| Clock pair skew (own row) | 15 ps | 75.0 ps | ss_hot | missed | extracted loads (9.74 ps with schematic loads and the L=0.15 NMOS) | pending |
| Non-overlap gap, early lead, slowest edge (own rows) | 5 ns, 3 ns, 2 ns | 10.6 ns, 3.82 ns, 0.364 ns | ff_cold, ff_cold, ss_cold | 5.6 ns, 0.82 ns, 1.64 ns | extracted loads | met |
| OTA1 and OTA2 tail margin (own rows) | 50 mV | 120.9 / 131.1 mV | ss_cold / ff_cold | 70.9 / 81.1 mV | extracted / schematic | met |
| OTA1 gain at zero output difference, drawn core alone | 66 dB | 74.4 dB | ss_hot | 8.4 dB | extracted, signoff/core.toml | met |
| Peak SNDR in 4 kHz, model | 84 dB | model not built | | | | pending |

The sine and the DC runs lost their offset and second harmonic once the solver was kept from
flipping the comparator's output latch before the comparator clock (design notes). On the schematic
the sine reads 0.21 mVrms without device bypass and 0.33 mVrms with it, against 0.25 to 0.43 mVrms for
the ideal loop of the plan through the same measurement. The crossed corners of `make crossed`
(recorded in `doc/records/crossed_corners.txt`, schematic, before that fix) miss the clock skew at
fs_hot, the start-up common mode at sf_hot and sf_cold, and the summing node at fs_cold and sf_cold;
each is on the pending list. The clocked output common mode of both OTAs at the end of phase 2
lies 16 to 29 mV from `vocm` (loop1, loop2). The switch gates reach at most 7.7 kOhm at ss, 1.62 V,
-40 C (`make ron`, recorded in `doc/records/switch_ron.txt`).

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
