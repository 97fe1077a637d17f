* offset share cases: a PMOS pair on NMOS sinks with NMOS cascodes
.subckt offset_ota vdd vss inp inn outp outn tail vbn vbnc
XM1 foldn inp tail vdd sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1  ; 25 um2
XM2 foldp inn tail vdd sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
XMS1 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 m=4  ; 16 um2 through m
XMS2 foldn vbn vss vss
+ sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 m=4
XMC1 outp vbnc foldp vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMC2 outn vbnc foldn vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XCC1 outp outn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
.ends offset_ota
