* bm_ota1: PMOS-input folded cascode OTA with switched-capacitor CMFB, stage 1
.subckt bm_ota1 vdd vss inp inn outp outn vocm vbp vbpc vbnc vbn phi1 phi1b phi2 phi2b cmfb cmgate

* tail and input pair
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; 80/2: 38.7 uA at 0.29 V Vsd (tt, held phase 2 point of loop1, schematic), slews 1.41 pC in 73 ns
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8 W=150 L=2 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; 150/2: 300 um2 for 0.48 mV offset, low Vsg for vicm
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8 W=150 L=2 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; matched to M1

* folding sinks
* Each side has 120/4 of sink, the W/L of 60/2 at twice the length, which halves its offset share at
* the same Vdsat. Three quarters of it sit on the sink replica's line and a quarter on the CMFB gate.
* With all of it on the CMFB gate that node carried 5.4 pF, and from the operating point of the stage
* 1 fixture the output common mode took more than 20 cycles to reach vocm (tt).
XMS1 foldp cmref vss vss sky130_fd_pr__nfet_01v8 W=90 L=4 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58  ; 90/4: three quarters of the side's sink, on the replica line
XMS2 foldn cmref vss vss sky130_fd_pr__nfet_01v8 W=90 L=4 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58  ; matched to MS1
XMS3 foldp cmgate vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; 30/4: the quarter on the CMFB gate, 1.4 pF there as with the 30/2 sinks before
XMS4 foldn cmgate vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; matched to MS3

* output cascodes
XMC1 outp vbnc foldp vss sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; 30/1: low Vdsat for output swing
XMC2 outn vbnc foldn vss sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; matched to MC1
XMC3 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 W=45 L=1 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58  ; 45/1: low Vdsat, keeps 66 dB at 1.17 V out
XMC4 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 W=45 L=1 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58  ; matched to MC3
XMP1 topp vbpload vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; 80/4: the W/L of 40/2 at twice the length for offset, 19.5 uA per branch
XMP2 topn vbpload vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; matched to MP1

* Load references
* The loads take their gates from replicas at their own length and current density, because an L = 4
* device on the L = 2 diodes of vbp and vbn does not carry its W/L share of the diode current. The
* CMFB recharges its flying capacitors to cmref, and the output common mode settles cmfb - cmref
* away from vocm, so cmref must sit where the sinks need their gate.
XMRP vbpload vbpload vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 16/4: a fifth of MP1 at its current density, 4 uA
XMRPN vbpload vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 8/2: 4 uA, as the vbn diode
XMRN cmref cmref vss vss sky130_fd_pr__nfet_01v8 W=24 L=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; 24/4: a tenth of the sink width, fed a tenth of the sink current
XMRNT cmref vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 8/2: a tenth of the tail
XMRNP cmref vbpload vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 16/4: a tenth of both sources

* common-mode sense caps
XCC1 cmfb outp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5  ; 150 fF sense, small against the load
XCC2 cmfb outn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5  ; matched to CC1

* switched caps
XCF1 flygatep flyoutp sky130_fd_pr__cap_mim_m3_1 W=6 L=6  ; 75 fF, half of the sense cap
XCF2 flygaten flyoutn sky130_fd_pr__cap_mim_m3_1 W=6 L=6  ; matched to CF1

* recharge in phi2
XS1N flyoutp phi2 vocm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS1P flyoutp phi2b vocm vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS2N flygatep phi2 cmref vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS2P flygatep phi2b cmref vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS3N flyoutn phi2 vocm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS3P flyoutn phi2b vocm vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS4N flygaten phi2 cmref vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns
XS4P flygaten phi2b cmref vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/0.15: little charge injection, settles in 50 ns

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
