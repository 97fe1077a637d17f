balancedmodulator ota1_gain: open-loop differential DC gain of bm_ota1 alone, phase 2 connection
.include benches/sources.spice

vdd vdd 0 {vdd}

* bias from kit devices at the densities of bm_bias: 4 uA through each 8/2 diode and its 60 k or 80 k shift
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
rbpc vbp vbpc 60k
ibpc vbpc 0 4u
ibnc vdd vbnc 4u
rbnc vbnc vbn 80k
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
rocm1 vdd vocm 1meg
rocm2 vocm 0 1meg
cocm vocm 0 2p

* static phase 2 through the clock source impedance
xphi1 phi1 bench_level level=0
xphi1b phi1b bench_level level={vdd}
xphi2 phi2 bench_level level={vdd}
xphi2b phi2b bench_level level=0

* input common mode from a replica of the pair, as bm_bias makes vicm
rcm vdd replica 72k
xcm vicm vicm replica replica sky130_fd_pr__pfet_01v8 W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
icm vicm 0 4u
ccm vicm 0 1p

* The inputs sit at vicm through 1 GOhm, with a 100 GOhm differential feedback that only fixes the
* output difference at DC, and take the test signal through 1 F, so the loop is open from well
* below 1 Hz. The output common mode is held by 0.6 nA through two 1 GOhm legs, which puts the
* CMFB node 0.3 V below it, as the switched CMFB does with vocm - vbn on its capacitors.
vsp sourcep 0 0 ac 0.5
vsn sourcen 0 0 ac -0.5
cp sourcep inp 1
cn sourcen inn 1
rbp vicm inp 1g
rbn vicm inn 1g
rfp outn inp 100g
rfn outp inn 100g
rcp outp cmfb 1g
rcn outn cmfb 1g
icmfb cmfb 0 0.6n

xdut vdd 0 inp inn outp outn vocm vbp vbpc vbnc vbn phi1 phi1b phi2 phi2b cmfb cmfb bm_ota1
cloadp outp 0 2.5p
cloadn outn 0 2.5p

.subckt bench_level pin level=0
vlevel source 0 {level}
rlevel source pin 50
.ends

.save v(outp) v(outn) v(inp) v(inn) v(vocm) v(cmfb) v(vicm)
.control
op
let output_cm = (v(outp) + v(outn)) / 2
let input_cm = (v(inp) + v(inn)) / 2
echo "output_cm_v = $&output_cm"
echo "input_cm_v = $&input_cm"
ac lin 1 1 1
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
echo "gain_db = $&gain"
rusage time
.endc
.end
