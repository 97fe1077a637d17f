balancedmodulator resonator: signed change of x1 per cycle with x2 held at +0.5 V and then -0.5 V
.include spice/bm_integ1.spice
.include spice/bm_integ2.spice
.include benches/stage1.spice
.include benches/sources.spice
.include benches/solver.spice
.param period=976.5625n release=16 half=32
.csparam release={release}
.csparam half={half}

* zero input; the DAC code alternates every cycle so that it cancels over two
vdd vdd 0 {vdd}
vsp sourcep 0 0.9
vsn sourcen 0 0.9
xinput sourcep sourcen inp inn bench_input
xref refp refn bench_reference
xibias vdd ibias bench_ibias
xclock clk bench_clock high={vdd}
vrst rst 0 pwl(0 {vdd} {(release-0.25)*period} {vdd} {(release-0.25)*period+1n} 0)
vcode dout 0 pulse(0 {vdd} 30n 1n 1n {period-1n} {2*period})

* x2 through 1 kOhm: +0.5 V differential, reversed in phase 2 of the last cycle of the first half
vx2p x2sourcep 0 pwl(0 1.15 {(release+half+2.75)*period} 1.15 {(release+half+2.75)*period+1n} 0.65)
vx2n x2sourcen 0 pwl(0 0.65 {(release+half+2.75)*period} 0.65 {(release+half+2.75)*period+1n} 1.15)
rx2p x2sourcep x2p 1k
rx2n x2sourcen x2n 1k

xs vdd inp inn refp refn clk rst ibias dout x1p x1n x2p x2n bench_stage1
xstep clk xs.latch latch_step

.tran 5n {(release+2*half+3)*period} 0 20n
.save v(x1p) v(x1n) v(x2p) v(x2n) v(xs.rsts)

* x1 at the end of phase 2, over half the cycles for each sign of x2
.control
run
let period = 976.5625e-9
let x1 = vector(3)
let k = 0
while k < 3
  let moment = (release + 2 + k * half) * period - 20e-9
  meas tran x1p_end find v(x1p) at=$&moment
  meas tran x1n_end find v(x1n) at=$&moment
  let x1[k] = x1p_end - x1n_end
  let k = k + 1
end
let moment = (release + 2 + half / 2) * period
meas tran x2plusp find v(x2p) at=$&moment
meas tran x2plusn find v(x2n) at=$&moment
let moment = (release + 2 + 3 * half / 2) * period
meas tran x2minusp find v(x2p) at=$&moment
meas tran x2minusn find v(x2n) at=$&moment
let step_plus = (x1[1] - x1[0]) / half
let step_minus = (x1[2] - x1[1]) / half
* One loop unit of x2 is 2 Cs2a/Ci2 = 1.05 times the volts of one of x1, so with
* dX1 = -(Cr/Ci1) X2 per cycle the loop's g is 1.05 Cr/Ci1
let g = -1.05 * (step_plus - step_minus) / (x2plusp - x2plusn - x2minusp + x2minusn)
echo "step_plus = $&step_plus"
echo "step_minus = $&step_minus"
echo "g = $&g"
wrdata rsts.txt v(xs.rsts)
rusage time traniter
.endc
.end
