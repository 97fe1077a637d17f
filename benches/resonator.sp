balancedmodulator resonator: signed change of x1 per cycle with x2 held at +0.5 V and then -0.5 V
.include spice/bm_integ1.spice
.include spice/bm_integ2.spice
.include benches/stage1.spice
.include benches/sources.spice
.param period=976.5625n release=16

* zero input; the DAC code alternates every cycle so that it cancels over two
vdd vdd 0 {vdd}
vsp sourcep 0 0.9
vsn sourcen 0 0.9
xinput sourcep sourcen inp inn bench_input
xref refp refn bench_reference
xibias vdd ibias bench_ibias
xclock clk bench_clock high={vdd}
vrst rst 0 pwl(0 {vdd} {(release-1.5)*period} {vdd} {(release-1.5)*period+1n} 0)
vcode dout 0 pulse(0 {vdd} 30n 1n 1n {period-1n} {2*period})

* x2 through 1 kOhm: +0.5 V differential, reversed in phase 2 of cycle release+34
vx2p x2sourcep 0 pwl(0 1.15 {(release+34.75)*period} 1.15 {(release+34.75)*period+1n} 0.65)
vx2n x2sourcen 0 pwl(0 0.65 {(release+34.75)*period} 0.65 {(release+34.75)*period+1n} 1.15)
rx2p x2sourcep x2p 1k
rx2n x2sourcen x2n 1k

xs vdd inp inn refp refn clk rst ibias dout x1p x1n x2p x2n bench_stage1

.tran 5n {(release+67)*period} 0 20n
.save v(x1p) v(x1n) v(x2p) v(x2n)

* x1 at the end of phase 2, over 32 cycles of each sign
.meas tran x1ap find v(x1p) at={(release+2)*period-20n}
.meas tran x1an find v(x1n) at={(release+2)*period-20n}
.meas tran x1a param='x1ap-x1an'
.meas tran x1bp find v(x1p) at={(release+34)*period-20n}
.meas tran x1bn find v(x1n) at={(release+34)*period-20n}
.meas tran x1b param='x1bp-x1bn'
.meas tran x1cp find v(x1p) at={(release+66)*period-20n}
.meas tran x1cn find v(x1n) at={(release+66)*period-20n}
.meas tran x1c param='x1cp-x1cn'
.meas tran x2plusp find v(x2p) at={(release+20)*period}
.meas tran x2plusn find v(x2n) at={(release+20)*period}
.meas tran x2plus param='x2plusp-x2plusn'
.meas tran x2minusp find v(x2p) at={(release+50)*period}
.meas tran x2minusn find v(x2n) at={(release+50)*period}
.meas tran x2minus param='x2minusp-x2minusn'
.meas tran step_plus param='(x1b-x1a)/32'
.meas tran step_minus param='(x1c-x1b)/32'
* One loop unit of x2 is 2 Cs2a/Ci2 = 1.05 times the volts of one of x1, so with
* dX1 = -(Cr/Ci1) X2 per cycle the loop's g is 1.05 Cr/Ci1
.meas tran g param='-1.05*(step_plus-step_minus)/(x2plus-x2minus)'
.end
