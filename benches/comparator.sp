balancedmodulator comparator: decisions on small held inputs with the real comparator clock
.include benches/sources.spice
.param period=976.5625n

* supplies, clock and bias
vdd vdd 0 {vdd}
xclock clk bench_clock high={vdd}
vrst rst 0 0
xibias vdd ibias bench_ibias

* Differential input around VDD/2, one value per cycle, changed in the middle of phase 2.
* Each magnitude comes once after the opposite sign and once after the same sign.
vdiff diff 0 pwl(0 20m
+ {0.75*period} 20m {0.75*period+1n} -20m
+ {1.75*period} -20m {1.75*period+1n} 20m
+ {2.75*period} 20m {2.75*period+1n} -1m
+ {3.75*period} -1m {3.75*period+1n} 1m
+ {4.75*period} 1m {4.75*period+1n} 1m
+ {5.75*period} 1m {5.75*period+1n} -1m
+ {6.75*period} -1m {6.75*period+1n} -1m
+ {7.75*period} -1m {7.75*period+1n} -300u
+ {8.75*period} -300u {8.75*period+1n} 300u
+ {9.75*period} 300u {9.75*period+1n} 300u
+ {10.75*period} 300u {10.75*period+1n} -300u
+ {11.75*period} -300u {11.75*period+1n} -300u
+ {12.75*period} -300u {12.75*period+1n} -100u
+ {13.75*period} -100u {13.75*period+1n} 100u
+ {14.75*period} 100u {14.75*period+1n} 100u
+ {15.75*period} 100u {15.75*period+1n} -100u
+ {16.75*period} -100u {16.75*period+1n} -100u
+ {17.75*period} -100u {17.75*period+1n} -30u
+ {18.75*period} -30u {18.75*period+1n} 30u
+ {19.75*period} 30u {19.75*period+1n} 30u
+ {20.75*period} 30u {20.75*period+1n} -30u
+ {21.75*period} -30u {21.75*period+1n} -30u
+ {22.75*period} -30u {22.75*period+1n} -10u
+ {23.75*period} -10u {23.75*period+1n} 10u
+ {24.75*period} 10u {24.75*period+1n} 10u
+ {25.75*period} 10u {25.75*period+1n} -10u
+ {26.75*period} -10u {26.75*period+1n} -10u)
vmid mid 0 {vdd/2}
ep sourcep mid diff 0 0.5
en sourcen mid diff 0 -0.5

* OTA2 in phase 1 seen from the comparator: its low-frequency closed-loop output resistance,
* 1/(beta gm) with gm about 55 uS and beta about 0.8. Its load capacitance is left out, so the
* latch kickback reaches the inputs more than in the modulator.
rp sourcep x2p 20k
rn sourcen x2n 20k

xbias vdd 0 ibias vicm vocm vbp vbpc vbnc vbn bm_bias
xclk vdd 0 clk rst dout phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ dacp dacpb dacn dacnb rsts rstsb latch bm_clkgen
xdut vdd 0 x2p x2n latch vbn dout doutb bm_comp

* clock generator loads, as its drivers are sized for; dout also drives the decimator
c1 phi1 0 400f
c1b phi1b 0 400f
c1e phi1e 0 250f
c1eb phi1eb 0 250f
c2 phi2 0 200f
c2b phi2b 0 200f
c2e phi2e 0 250f
c2eb phi2eb 0 250f
cdp dacp 0 200f
cdpb dacpb 0 200f
cdn dacn 0 200f
cdnb dacnb 0 200f
crs rsts 0 100f
crsb rstsb 0 100f
cdout dout 0 20f

* No step is longer than 0.5 ns, reltol is 1e-5 and device bypass is off. The preamplifier holds
* only 38 to 114 uV for the 10 and 30 uV inputs, on nodes at 0.65 to 1.1 V. At sf_cold the default
* reltol of 1e-3 decided 100 and 30 uV inputs wrongly and 1e-4 still three of 10 uV, while 1e-5 and
* steps of at most 0.05 ns decided them right (design notes). The latch step source of the
* whole-modulator benches is left out: at these tolerances its jump at the clk edge stops the run.
.options method=gear klu reltol=1e-5
.tran 5n {28*period} 0 0.5n
.save v(dout) v(diff) v(latch)
.control
run
wrdata dout.txt v(dout) v(diff) v(latch)
rusage time
.endc
.end
