* bm_ota1: PMOS-input folded cascode OTA with switched-capacitor CMFB, stage 1
.subckt bm_ota1 vdd vss inp inn outp outn vocm vbp vbpc vbnc vbn phi1 phi1b phi2 phi2b cmfb cmgate

* tail and input pair
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; 80/2: 38.7 uA at 0.29 V Vsd (tt, held phase 2 point of loop1, schematic), slews 1.41 pC in 73 ns
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8 W=150 L=2 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; 150/2: 300 um2 for 0.48 mV offset, low Vsg for vicm
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8 W=150 L=2 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; matched to M1

* folding sinks
XMS1 foldp cmgate vss vss sky130_fd_pr__nfet_01v8 W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; 30/2: the W/L of 15/1 at four times the area, so its share of the offset halves
XMS2 foldn cmgate vss vss sky130_fd_pr__nfet_01v8 W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; matched to MS1
XMS3 foldp cmgate vss vss sky130_fd_pr__nfet_01v8 W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; 30/2: as MS1. All four sinks take cmgate: with half of them on vbn the output common mode sat 48 to 52 mV off at ss_hot and sf_hot
XMS4 foldn cmgate vss vss sky130_fd_pr__nfet_01v8 W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; matched to MS3

* output cascodes
XMC1 outp vbnc foldp vss sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; 30/1: low Vdsat for output swing
XMC2 outn vbnc foldn vss sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; matched to MC1
XMC3 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 W=45 L=1 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58  ; 45/1: low Vdsat, keeps 66 dB at 1.17 V out
XMC4 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 W=45 L=1 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58  ; matched to MC3
XMP1 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; 40/2: 19.5 uA per branch (tt, loop1 held point), twice the length of 20/1 for offset
XMP2 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; matched to MP1

* common-mode sense caps
XCC1 cmfb outp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5  ; 150 fF sense, small against the load
XCC2 cmfb outn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5  ; matched to CC1

* switched caps
XCF1 flygatep flyoutp sky130_fd_pr__cap_mim_m3_1 W=6 L=6  ; 75 fF, half of the sense cap
XCF2 flygaten flyoutn sky130_fd_pr__cap_mim_m3_1 W=6 L=6  ; matched to CF1

* recharge in phi2
XS1N flyoutp phi2 vocm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS1P flyoutp phi2b vocm vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS2N flygatep phi2 vbn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS2P flygatep phi2b vbn vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS3N flyoutn phi2 vocm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS3P flyoutn phi2b vocm vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS4N flygaten phi2 vbn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS4P flygaten phi2b vbn vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns

* share in phi1
* The flying capacitors share with the outputs in phase 1, while OTA1 only holds x1. Sharing in
* phase 2 disturbed the integration of each packet, and with the wiring of the drawn cell on the
* flying-capacitor nodes the sampled charge lost its straight line at ss_cold (design notes).
XS5N flyoutp phi1 outp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS5P flyoutp phi1b outp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS6N flygatep phi1 cmfb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS6P flygatep phi1b cmfb vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS7N flyoutn phi1 outn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS7P flyoutn phi1b outn vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS8N flygaten phi1 cmfb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS8P flygaten phi1b cmfb vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns

.ends bm_ota1
