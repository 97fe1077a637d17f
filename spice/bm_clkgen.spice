* two-phase clock generator with early phases, DAC gating, reset synchroniser
.subckt bm_clkgen vdd vss clk rst dout phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ dacp dacpb dacn dacnb rsts rstsb latch

* clock input buffer
XMN1 clkn clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 fF load on the 50 Ohm source
XMP1 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 fF load on the 50 Ohm source
XMN2 clkd clkn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the core2 gate
XMP2 clkd clkn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the core2 gate

* non-overlap core
XMN3 core1 clkn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the early1b inverter
XMN4 core1 feedback2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the early1b inverter
XMP3 core1_stack clkn vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the early1b inverter
XMP4 core1 feedback2 core1_stack vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the early1b inverter
XMN5 core2 clkd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as core1
XMN6 core2 feedback1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as core1
XMP5 core2_stack clkd vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as core1
XMP6 core2 feedback1 core2_stack vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as core1

* Each complementary pair is split from one node by an inverter and an always-on pass gate, and
* each line has its own final inverter for its load, so a dummy's gate switches with its main
* device's gate. The loads include the drawn core's wiring, 25 to 41 fF on each phase line. At every
* edge one line's final stage pulls up while the other's pulls down, so the corners part the two
* crossings by their NMOS to PMOS balance. The pass gates are made larger than a delay match needs,
* which narrows that spread, and each pair's widths are then trimmed so that its crossings sit near
* the middle of it at the four corners.
* Every NMOS but the two of the comparator clock driver is at L=0.18 rather than 0.15: at -40 C the
* kit's L=0.15 NMOS needs up to seven times the Newton iterations in a transient (this block alone,
* ff_cold), L=0.18 the same as at 27 C. The drive is about 15 % lower, which the edge, gap and
* early-phase rows cover. XMN48 and XMN49 stay at 0.15: at 0.18 the reset synchroniser, which runs
* on the comparator clock, released half a cycle early in some ff_cold runs (design notes).

* phase 1 early
XMN7 early1b core1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/5: a sharp edge into both splitter paths
XMP7 early1b core1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2/5: a sharp edge into both splitter paths
XMN84 phi1eb_pre early1b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/3.85: trimmed with the pass gate beside it for the phi1e pair
XMP84 phi1eb_pre early1b vdd vdd sky130_fd_pr__pfet_01v8 W=3.85 L=0.15 nf=1 ad=1.1165 as=1.1165 pd=8.28 ps=8.28 $ 1/3.85: trimmed with the pass gate beside it for the phi1e pair
XMN85 phi1e_pre vdd early1b vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always on, 0.84/2.2: larger than a delay match needs, for less spread over corners
XMP85 phi1e_pre vss early1b vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ always on, 0.84/2.2: larger than a delay match needs, for less spread over corners
XMN86 phi1eb phi1eb_pre vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=0.18 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ 2.1/7: 10 fF of switch gates and 29 fF of wiring, trimmed for the phi1e pair
XMP86 phi1eb phi1eb_pre vdd vdd sky130_fd_pr__pfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2.1/7: 10 fF of switch gates and 29 fF of wiring, trimmed for the phi1e pair
XMN87 phi1e phi1e_pre vss vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2.2/5: 10 fF of switch gates and 26 fF of wiring
XMP87 phi1e phi1e_pre vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.2/5: 10 fF of switch gates and 26 fF of wiring

* phase 1 late delay
XMN10 delay1_1 early1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/2.5: 1.3 ns at ff cold
XMP10 delay1_1 early1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/2.5: 1.3 ns at ff cold
XMN11 delay1_2 delay1_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMP11 delay1_2 delay1_1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMN12 delay1_3 delay1_2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMP12 delay1_3 delay1_2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMN13 late1b delay1_3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores a sharp edge
XMP13 late1b delay1_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores a sharp edge
XMN14 late1 late1b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/5: a sharp edge into both splitter paths
XMP14 late1 late1b vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2/5: a sharp edge into both splitter paths
XMN88 phi1_pre late1 vss vss sky130_fd_pr__nfet_01v8 W=1.35 L=0.18 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 1.35/2.8: trimmed with the pass gate beside it for the phi1 pair
XMP88 phi1_pre late1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.8 L=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 1.35/2.8: trimmed with the pass gate beside it for the phi1 pair
XMN89 phi1b_pre vdd late1 vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.18 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ always on, 0.9/2.4: larger than a delay match needs, for less spread over corners
XMP89 phi1b_pre vss late1 vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ always on, 0.9/2.4: larger than a delay match needs, for less spread over corners
XMN90 phi1 phi1_pre vss vss sky130_fd_pr__nfet_01v8 W=5.1 L=0.18 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78 $ 5.1/10: 40 fF of switch gates and 38 fF of wiring
XMP90 phi1 phi1_pre vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5.1/10: 40 fF of switch gates and 38 fF of wiring
XMN91 phi1b phi1b_pre vss vss sky130_fd_pr__nfet_01v8 W=4.1 L=0.18 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ 4.1/10.5: 39 fF of switch gates and 41 fF of wiring, trimmed for the phi1 pair
XMP91 phi1b phi1b_pre vdd vdd sky130_fd_pr__pfet_01v8 W=10.5 L=0.15 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ 4.1/10.5: 39 fF of switch gates and 41 fF of wiring, trimmed for the phi1 pair

* phase 1 non-overlap feedback
XMN17 wait1_1 phi1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/2.2: sets the non-overlap gap
XMP17 wait1_1 phi1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/2.2: sets the non-overlap gap
XMN18 wait1_2 wait1_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMP18 wait1_2 wait1_1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMN19 wait1_3 wait1_2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMP19 wait1_3 wait1_2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMN20 wait1_4 wait1_3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMP20 wait1_4 wait1_3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMN21 feedback1x wait1_4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores a sharp edge
XMP21 feedback1x wait1_4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a sharp edge
XMN22 feedback1 feedback1x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMP22 feedback1 feedback1x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size

* phase 2 early
XMN23 early2b core2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/5: a sharp edge into both splitter paths
XMP23 early2b core2 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2/5: a sharp edge into both splitter paths
XMN92 phi2eb_pre early2b vss vss sky130_fd_pr__nfet_01v8 W=1.15 L=0.18 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ 1.15/3.7: trimmed with the pass gate beside it for the phi2e pair
XMP92 phi2eb_pre early2b vdd vdd sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 $ 1.15/3.7: trimmed with the pass gate beside it for the phi2e pair
XMN93 phi2e_pre vdd early2b vss sky130_fd_pr__nfet_01v8 W=0.95 L=0.18 nf=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ always on, 0.95/2.5: larger than a delay match needs, for less spread over corners
XMP93 phi2e_pre vss early2b vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ always on, 0.95/2.5: larger than a delay match needs, for less spread over corners
XMN94 phi2eb phi2eb_pre vss vss sky130_fd_pr__nfet_01v8 W=4.9 L=0.18 nf=1 ad=1.421 as=1.421 pd=10.38 ps=10.38 $ 4.9/12.5: 33 fF of switch gates and 29 fF of wiring, trimmed for the phi2e pair
XMP94 phi2eb phi2eb_pre vdd vdd sky130_fd_pr__pfet_01v8 W=12.5 L=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 4.9/12.5: 33 fF of switch gates and 29 fF of wiring, trimmed for the phi2e pair
XMN95 phi2e phi2e_pre vss vss sky130_fd_pr__nfet_01v8 W=4.4 L=0.18 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 4.4/10: 34 fF of switch gates and 30 fF of wiring
XMP95 phi2e phi2e_pre vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4.4/10: 34 fF of switch gates and 30 fF of wiring

* phase 2 late delay
XMN26 delay2_1 early2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/2.5: 1.3 ns at ff cold
XMP26 delay2_1 early2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/2.5: 1.3 ns at ff cold
XMN27 delay2_2 delay2_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMP27 delay2_2 delay2_1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMN28 delay2_3 delay2_2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMP28 delay2_3 delay2_2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMN29 late2b delay2_3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores a sharp edge
XMP29 late2b delay2_3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a sharp edge
XMN30 late2 late2b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives three NAND inputs
XMP30 late2 late2b vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives three NAND inputs

* phase 2 and DAC gates
* The three NANDs and the inverters after them are alike, so phi2 and the DAC gates switch together.
XMN31 phi2_nand_stack vdd vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the DAC gates
XMN32 phi2_nand late2 phi2_nand_stack vss sky130_fd_pr__nfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the DAC gates
XMP31 phi2_nand late2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches the DAC gates
XMP32 phi2_nand vdd vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches the DAC gates
XMN33 dacp_nand_stack code vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/2.5: drives the 2/5 inverter after it
XMN34 dacp_nand late2 dacp_nand_stack vss sky130_fd_pr__nfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/2.5: drives the 2/5 inverter after it
XMP33 dacp_nand late2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2/2.5: drives the 2/5 inverter after it
XMP34 dacp_nand code vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2/2.5: drives the 2/5 inverter after it
XMN35 dacn_nand_stack codeb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XMN36 dacn_nand late2 dacn_nand_stack vss sky130_fd_pr__nfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XMP35 dacn_nand late2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same
XMP36 dacn_nand codeb vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same
XMN37 phi2_split phi2_nand vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/5: a sharp edge into both splitter paths
XMP37 phi2_split phi2_nand vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2/5: a sharp edge into both splitter paths
XMN38 dacp_split dacp_nand vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XMP38 dacp_split dacp_nand vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same
XMN39 dacn_split dacn_nand vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XMP39 dacn_split dacn_nand vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same
XMN96 phi2_pre phi2_split vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=0.18 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ 1.45/3.9: trimmed with the pass gate beside it for the phi2 pair
XMP96 phi2_pre phi2_split vdd vdd sky130_fd_pr__pfet_01v8 W=3.9 L=0.15 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ 1.45/3.9: trimmed with the pass gate beside it for the phi2 pair
XMN97 phi2b_pre vdd phi2_split vss sky130_fd_pr__nfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, 1/2.6: larger than a delay match needs, for less spread over corners
XMP97 phi2b_pre vss phi2_split vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ always on, 1/2.6: larger than a delay match needs, for less spread over corners
XMN98 phi2 phi2_pre vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.18 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 3.5/8: 16 fF of switch gates, the feedback and comparator clock gates and 26 fF of wiring
XMP98 phi2 phi2_pre vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3.5/8: 16 fF of switch gates, the feedback and comparator clock gates and 26 fF of wiring
XMN99 phi2b phi2b_pre vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/9.5: 14 fF of switch gates and 25 fF of wiring, trimmed for the phi2 pair
XMP99 phi2b phi2b_pre vdd vdd sky130_fd_pr__pfet_01v8 W=9.5 L=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ 4/9.5: 14 fF of switch gates and 25 fF of wiring, trimmed for the phi2 pair
XMN100 dacp_pre dacp_split vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.18 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.6/1: trimmed for the DAC pair
XMP100 dacp_pre dacp_split vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.6/1: trimmed for the DAC pair
XMN101 dacpb_pre vdd dacp_split vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.18 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ always on, 0.7/1.6: same delay as the inverter beside it
XMP101 dacpb_pre vss dacp_split vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ always on, 0.7/1.6: same delay as the inverter beside it
XMN102 dacp dacp_pre vss vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.18 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1.25/2.2: 11 fF of switch gates and 8 fF of wiring
XMP102 dacp dacp_pre vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 1.25/2.2: 11 fF of switch gates and 8 fF of wiring
XMN103 dacpb dacpb_pre vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/5.2: 28 fF of switch gates and 9 fF of wiring, trimmed for the DAC pair
XMP103 dacpb dacpb_pre vdd vdd sky130_fd_pr__pfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 2/5.2: 28 fF of switch gates and 9 fF of wiring, trimmed for the DAC pair
XMN104 dacn_pre dacn_split vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.18 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.6/1: same as the dacp splitter
XMP104 dacn_pre dacn_split vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.6/1: same as the dacp splitter
XMN105 dacnb_pre vdd dacn_split vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.18 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ always on, 0.7/1.6: same delay as the inverter beside it
XMP105 dacnb_pre vss dacn_split vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ always on, 0.7/1.6: same delay as the inverter beside it
XMN106 dacn dacn_pre vss vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.18 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1.25/2.2: same as dacp
XMP106 dacn dacn_pre vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 1.25/2.2: same as dacp
XMN107 dacnb dacnb_pre vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/5.2: same as dacpb
XMP107 dacnb dacnb_pre vdd vdd sky130_fd_pr__pfet_01v8 W=5.2 L=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 2/5.2: same as dacpb

* phase 2 non-overlap feedback
XMN40 wait2_1 phi2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/2.2: sets the non-overlap gap
XMP40 wait2_1 phi2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/2.2: sets the non-overlap gap
XMN41 wait2_2 wait2_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMP41 wait2_2 wait2_1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMN42 wait2_3 wait2_2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMP42 wait2_3 wait2_2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMN43 wait2_4 wait2_3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMP43 wait2_4 wait2_3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMN44 feedback2x wait2_4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores a sharp edge
XMP44 feedback2x wait2_4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a sharp edge
XMN45 feedback2 feedback2x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMP45 feedback2 feedback2x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size

* comparator clock
* Gated by the late phi2, so dout and rsts never change while a DAC switch is closed.
XMN46 latchgate phi2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pull-up adds 0.5 ns after phi2 opens
XMN47 latchgate clkn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pull-up adds 0.5 ns after phi2 opens
XMP46 latchgate_stack phi2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long pull-up adds 0.5 ns after phi2 opens
XMP47 latchgate clkn latchgate_stack vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long pull-up adds 0.5 ns after phi2 opens
XMN48 latchb latchgate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ also clocks the synchroniser
XMP48 latchb latchgate vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ also clocks the synchroniser
XMN49 latch latchb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ comparator and 8 TG gates, 30 fF
XMP49 latch latchb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ comparator and 8 TG gates, 30 fF

* DAC code latch
* dout is taken while clk is high and held from the falling clk edge, where the decimator samples it,
* so a late change of dout in phase 2 cannot reach the DAC. The gate closes two gate delays before
* the comparator clock falls.
XMN80 doutl clkd dout vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMP80 doutl clkn dout vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMN81 doutlb doutl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMP81 doutlb doutl vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS width, as the other inverters
XMN82 doutlf doutlb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMP82 doutlf doutlb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, feedback only
XMN83 doutl clkn doutlf vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMP83 doutl clkd doutlf vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size

* DAC code
XMN50 codeb doutl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ forces code high in reset
XMN51 codeb rsts vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ forces code high in reset
XMP50 codeb_stack doutl vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ forces code high in reset
XMP51 codeb rsts codeb_stack vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ forces code high in reset
XMN52 code codeb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMP52 code codeb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size

* reset synchroniser
* One flop on the comparator clock, so rsts is asserted and released at the start of phi1 once
* phi2 and the DAC switches are open. At 1 MHz its slave has half a period to settle a metastable
* master, far more than a second flop would add.
XMN53 master1 latchb rst vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMP53 master1 latch rst vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMN54 master1b master1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMP54 master1b master1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size
XMN55 master1f master1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMP55 master1f master1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMN56 master1 latch master1f vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMP56 master1 latchb master1f vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMN57 slave1 latch master1b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMP57 slave1 latchb master1b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMN58 reset1 slave1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMP58 reset1 slave1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size
XMN59 slave1f reset1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMP59 slave1f reset1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XMN60 slave1 latchb slave1f vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMP60 slave1 latch slave1f vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMN71 rstsx reset1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMP71 rstsx reset1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size

* reset outputs
XMN72 rsts_split rstsx vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sharp edge into both splitter paths
XMP72 rsts_split rstsx vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a sharp edge into both splitter paths
XMN108 rsts_pre rsts_split vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=0.18 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1.1/2.5: trimmed with the pass gate beside it for the rsts pair
XMP108 rsts_pre rsts_split vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1.1/2.5: trimmed with the pass gate beside it for the rsts pair
XMN109 rstsb_pre vdd rsts_split vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, 0.42/1.2: same delay as the inverter beside it
XMP109 rstsb_pre vss rsts_split vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ always on, 0.42/1.2: same delay as the inverter beside it
XMN110 rsts rsts_pre vss vss sky130_fd_pr__nfet_01v8 W=1.4 L=0.18 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 1.4/3: 10 fF of switch gates, the code gate and 8 fF of wiring
XMP110 rsts rsts_pre vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.4/3: 10 fF of switch gates, the code gate and 8 fF of wiring
XMN111 rstsb rstsb_pre vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2.6: 8 fF of switch gates and 2 fF of wiring, trimmed for the rsts pair
XMP111 rstsb rstsb_pre vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 1/2.6: 8 fF of switch gates and 2 fF of wiring, trimmed for the rsts pair
.ends bm_clkgen
