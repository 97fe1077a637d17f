balancedmodulator sc1_ron: on-resistance of the bm_sc1 input and DAC gates in series, from inp to refp
* Phase 1 and DAC code 1 are held, every other gate is off, and each port sits at 0.9 V, where
* a transmission gate is weakest. inp is 1 mV above refp, so R = 1 mV / I.

vdd vdd 0 {vdd}
vin inp 0 0.901
vrp refp 0 0.9
vmid mid 0 0.9

xphi1 phi1 bench_level level={vdd}
xphi1b phi1b bench_level level=0
xdacp dacp bench_level level={vdd}
xdacpb dacpb bench_level level=0
xdacn dacn bench_level level=0
xdacnb dacnb bench_level level={vdd}
xoff1 phi1e bench_level level=0
xoff2 phi1eb bench_level level={vdd}
xoff3 phi2 bench_level level=0
xoff4 phi2b bench_level level={vdd}
xoff5 phi2e bench_level level=0
xoff6 phi2eb bench_level level={vdd}
xoff7 rsts bench_level level=0
xoff8 rstsb bench_level level={vdd}

xdut vdd 0 inp mid refp mid mid mid mid mid mid mid mid
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb bm_sc1

.subckt bench_level pin level=0
vlevel source 0 {level}
rlevel source pin 50
.ends

.save i(vin)
.control
op
let ron = 1e-3 / (-i(vin)) / 1000
echo "in_dac_kohm = $&ron"
rusage time
.endc
.end
