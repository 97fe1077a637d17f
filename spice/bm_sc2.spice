* stage 2 switched-capacitor network
.subckt bm_sc2 vdd vss x1p x1n refp refn vicm sum2p sum2n x2p x2n
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb

* input branch p
XMINPN x1p phi1 botap vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 + 4/0.35 lvt: 7.7 kOhm worst at ss cold
XMINPP x1p phi1b botap vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TG partner of the NMOS
XDINPNA x1p phi1b x1p vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDINPNB botap phi1b botap vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDINPPA x1p phi1 x1p vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
XDINPPB botap phi1 botap vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
XCSAP topp botap sky130_fd_pr__cap_mim_m3_1 W=10.105 L=10.105 $ 212 fF, 7/5 of 151 fF with Ci1, so x2 and the loop keep their scaling

* dac branch p
XCSBP topp botbp sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33 $ 60 fF
XMDPPN botbp dacp refp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 lvt: 0.5 kOhm at refn
XMDPPP botbp dacpb refp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.35 lvt: 1.3 kOhm at refp
XMDNPN botbp dacn refn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 lvt: 0.5 kOhm at refn
XMDNPP botbp dacnb refn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.35 lvt: 1.3 kOhm at refp

* top plate p
XMTVPN topp phi1e vicm vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 lvt: 0.65 kOhm at vicm 0.45 V, ss cold
XMTVPP topp phi1eb vicm vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances NMOS feedthrough
XDTVPNA topp phi1eb topp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDTVPNB vicm phi1eb vicm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDTVPPA topp phi1e topp vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDTVPPB vicm phi1e vicm vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XMTSPN topp phi2e sum2p vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 lvt: 0.65 kOhm at vicm 0.45 V, ss cold
XMTSPP topp phi2eb sum2p vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances NMOS feedthrough
XDTSPNA topp phi2eb topp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDTSPNB sum2p phi2eb sum2p vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDTSPPA topp phi2e topp vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDTSPPB sum2p phi2e sum2p vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy

* input branch n
XMINNN x1n phi1 botan vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 + 4/0.35 lvt: 7.7 kOhm worst at ss cold
XMINNP x1n phi1b botan vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TG partner of the NMOS
XDINNNA x1n phi1b x1n vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDINNNB botan phi1b botan vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDINNPA x1n phi1 x1n vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
XDINNPB botan phi1 botan vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
XCSAN topn botan sky130_fd_pr__cap_mim_m3_1 W=10.105 L=10.105 $ 212 fF, 7/5 of 151 fF with Ci1, so x2 and the loop keep their scaling

* dac branch n
XCSBN topn botbn sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33 $ 60 fF
XMDPNN botbn dacp refn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 lvt: 0.5 kOhm at refn
XMDPNP botbn dacpb refn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.35 lvt: 1.3 kOhm at refp
XMDNNN botbn dacn refp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 lvt: 0.5 kOhm at refn
XMDNNP botbn dacnb refp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.35 lvt: 1.3 kOhm at refp

* top plate n
XMTVNN topn phi1e vicm vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 lvt: 0.65 kOhm at vicm 0.45 V, ss cold
XMTVNP topn phi1eb vicm vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances NMOS feedthrough
XDTVNNA topn phi1eb topn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDTVNNB vicm phi1eb vicm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDTVNPA topn phi1e topn vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDTVNPB vicm phi1e vicm vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XMTSNN topn phi2e sum2n vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 lvt: 0.65 kOhm at vicm 0.45 V, ss cold
XMTSNP topn phi2eb sum2n vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances NMOS feedthrough
XDTSNNA topn phi2eb topn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDTSNNB sum2n phi2eb sum2n vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDTSNPA topn phi2e topn vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDTSNPB sum2n phi2e sum2n vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy

* bottom plate shorts
XMSHAN botap phi2 botan vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 + 4/0.35 lvt: 7.7 kOhm worst at ss cold
XMSHAP botap phi2b botan vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TG partner of the NMOS
XDSHANA botap phi2b botap vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDSHANB botan phi2b botan vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDSHAPA botap phi2 botap vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
XDSHAPB botan phi2 botan vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
XMSHBN botbp phi1 botbn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 + 4/0.35 lvt: 7.7 kOhm worst at ss cold
XMSHBP botbp phi1b botbn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TG partner of the NMOS

* integrating capacitors
XCIP sum2p x2p sky130_fd_pr__cap_mim_m3_1 W=13.995 L=13.995 $ 400 fF
XCIN sum2n x2n sky130_fd_pr__cap_mim_m3_1 W=13.995 L=13.995 $ 400 fF

* reset
XMRSUM sum2p rsts sum2n vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15 lvt: 1.4 kOhm at vicm 0.45 V, ss cold
* The summing nodes also go to vicm, so a reset from power-up sets the common-mode charge of Ci
* at once instead of over some 30 cycles of charge sharing with Cs.
XMRCMP sum2p rsts vicm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMRSUM
XMRCMN sum2n rsts vicm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMRSUM
XMRXN x2p rsts x2n vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 + 4/0.35 lvt: 7.7 kOhm worst at ss cold
XMRXP x2p rstsb x2n vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TG partner of the NMOS

* wire loads
CWAP botap vss 3.7f $ estimated wire load, Cs2a bottom plate, grown with its area
CWAN botan vss 3.7f $ estimated wire load, Cs2a bottom plate, grown with its area
CWBP botbp vss 1f $ estimated wire load, Cs2b bottom plate
CWBN botbn vss 1f $ estimated wire load, Cs2b bottom plate
CWXP x2p vss 6.8f $ estimated wire load, Ci2 bottom plate
CWXN x2n vss 6.8f $ estimated wire load, Ci2 bottom plate
CWTP topp vss 2f $ estimated wire load
CWTN topn vss 2f $ estimated wire load
CWSP sum2p vss 3f $ estimated wire load
CWSN sum2n vss 3f $ estimated wire load
.ends bm_sc2
