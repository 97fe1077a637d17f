* stage 1 switched-capacitor network
.subckt bm_sc1 vdd vss inp inn refp refn vicm sump sumn x1p x1n x2p x2n
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb

* input branch p
XMINPN inp phi1 botp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 + 4/0.35 lvt: 7.7 kOhm worst at ss cold
XMINPP inp phi1b botp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TG partner of the NMOS
XDINPNA inp phi1b inp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDINPNB botp phi1b botp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDINPPA inp phi1 inp vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
XDINPPB botp phi1 botp vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
XCSP topp botp sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ 1.5 pF, Cs1 unit

* dac switches p
XMDPPN botp dacp refp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15 lvt: the refp gate, 9.2 kOhm worst with its PMOS at ss cold
XMDPPP botp dacpb refp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.35 lvt: 0.7 kOhm at refp
XMDNPN botp dacn refn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.3 lvt: 2.0 kOhm at refn, ss cold; slows the fall that makes the summing-node dip
XMDNPP botp dacnb refn vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.7 lvt: weak, so the fall from the input stays slow

* top plate p
XMTVPN topp phi1e vicm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15 lvt: 1.4 kOhm at vicm 0.45 V, ss cold, small charge
XMTVPP topp phi1eb vicm vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balances NMOS feedthrough
XDTVPNA topp phi1eb topp vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy
XDTVPNB vicm phi1eb vicm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy
XDTVPPA topp phi1e topp vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy
XDTVPPB vicm phi1e vicm vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy
XMTSPN topp phi2e sump vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.15 lvt: 0.14 kOhm, low against the DAC TG to limit the dip
XMTSPP topp phi2eb sump vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balances NMOS feedthrough
XDTSPNA topp phi2eb topp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy
XDTSPNB sump phi2eb sump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy
XDTSPPA topp phi2e topp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy
XDTSPPB sump phi2e sump vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy

* resonator p
XMRSPN x2n phi1 crp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 + 4/0.35 lvt: 7.7 kOhm worst, 4.4 fF load
XMRSPP x2n phi1b crp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TG partner of the NMOS
XDRSPNA x2n phi1b x2n vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDRSPNB crp phi1b crp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDRSPPA x2n phi1 x2n vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
XDRSPPB crp phi1 crp vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
* The metal 3 plate, the one with the larger parasitic, goes on crp. The x2 switch drives it in
* phase 1 and the plate short shares it evenly in phase 2, so it moves no charge into sump.
XCRP topp crp sky130_fd_pr__cap_mim_m3_1 W=1.33 L=1.33 $ 4.38 fF at tt, top plate on topp

* input branch n
XMINNN inn phi1 botn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 + 4/0.35 lvt: 7.7 kOhm worst at ss cold
XMINNP inn phi1b botn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TG partner of the NMOS
XDINNNA inn phi1b inn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDINNNB botn phi1b botn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDINNPA inn phi1 inn vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
XDINNPB botn phi1 botn vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
XCSN topn botn sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ 1.5 pF, Cs1 unit

* dac switches n
XMDPNN botn dacp refn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMDNPN
XMDPNP botn dacpb refn vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMDNPP
XMDNNN botn dacn refp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMDPPN
XMDNNP botn dacnb refp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.35 lvt: 0.7 kOhm at refp

* top plate n
XMTVNN topn phi1e vicm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15 lvt: 1.4 kOhm at vicm 0.45 V, ss cold, small charge
XMTVNP topn phi1eb vicm vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balances NMOS feedthrough
XDTVNNA topn phi1eb topn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy
XDTVNNB vicm phi1eb vicm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy
XDTVNPA topn phi1e topn vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy
XDTVNPB vicm phi1e vicm vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy
XMTSNN topn phi2e sumn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.15 lvt: 0.14 kOhm, low against the DAC TG to limit the dip
XMTSNP topn phi2eb sumn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balances NMOS feedthrough
XDTSNNA topn phi2eb topn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy
XDTSNNB sumn phi2eb sumn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy
XDTSNPA topn phi2e topn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy
XDTSNPB sumn phi2e sumn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy

* resonator n
XMRSNN x2p phi1 crn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 + 4/0.35 lvt: 7.7 kOhm worst, 4.4 fF load
XMRSNP x2p phi1b crn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TG partner of the NMOS
XDRSNNA x2p phi1b x2p vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDRSNNB crn phi1b crn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDRSNPA x2p phi1 x2p vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
XDRSNPB crn phi1 crn vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
XCRN topn crn sky130_fd_pr__cap_mim_m3_1 W=1.33 L=1.33 $ as XCRP, metal 3 plate on crn

* resonator plate short
XMRSHN crp phi2 crn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 + 4/0.35 lvt: 7.7 kOhm worst, 4.4 fF load
XMRSHP crp phi2b crn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TG partner of the NMOS
XDRSHNA crp phi2b crp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDRSHNB crn phi2b crn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
XDRSHPA crp phi2 crp vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
XDRSHPB crn phi2 crn vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy

* integrating capacitors
XCIP1 sump x1p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ Ci1 = 7 x Cs1 unit, so x1 stays inside the OTA1 output swing at 0.8 FS
XCIP2 sump x1p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ Cs1 unit
XCIP3 sump x1p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ Cs1 unit
XCIP4 sump x1p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ Cs1 unit
XCIP5 sump x1p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ Cs1 unit
XCIP6 sump x1p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ Cs1 unit
XCIP7 sump x1p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ Cs1 unit
XCIN1 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ as XCIP1
XCIN2 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ Cs1 unit
XCIN3 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ Cs1 unit
XCIN4 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ Cs1 unit
XCIN5 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ Cs1 unit
XCIN6 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ Cs1 unit
XCIN7 sumn x1n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ Cs1 unit

* reset
XMRSUM sump rsts sumn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15 lvt: 1.4 kOhm at vicm 0.45 V, ss cold
* The summing nodes also go to vicm, so a reset from power-up sets the common-mode charge of Ci
* at once instead of over some 30 cycles of charge sharing with Cs.
XMRCMP sump rsts vicm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMRSUM
XMRCMN sumn rsts vicm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMRSUM
XMRXN x1p rsts x1n vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15 + 4/0.35 lvt: 7.7 kOhm worst at ss cold
XMRXP x1p rstsb x1n vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TG partner of the NMOS

.ends bm_sc1
