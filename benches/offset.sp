balancedmodulator offset: first integrator drift at 0 and 1 mV differential inputs
.include spice/bm_integ1.spice
.include spice/bm_integ2.spice
.include benches/stage1.spice
.include benches/sources.spice
.include benches/solver.spice
.param period=976.5625n release=16 window=8
.csparam release={release}
.csparam window={window}

* 0 mV until the first window ends, then 1 mV; the DAC code alternates
vdd vdd 0 {vdd}
vsp sourcep 0 pwl(0 0.9 {(release+window+1.75)*period} 0.9 {(release+window+1.75)*period+1n} 0.9005)
vsn sourcen 0 pwl(0 0.9 {(release+window+1.75)*period} 0.9 {(release+window+1.75)*period+1n} 0.8995)
xinput sourcep sourcen inp inn bench_input
xref refp refn bench_reference
xibias vdd ibias bench_ibias
xclock clk bench_clock high={vdd}
vrst rst 0 pwl(0 {vdd} {(release-0.25)*period} {vdd} {(release-0.25)*period+1n} 0)
vcode dout 0 pulse(0 {vdd} 30n 1n 1n {period-1n} {2*period})
vx2p x2p 0 0.9
vx2n x2n 0 0.9

xs vdd inp inn refp refn clk rst ibias dout x1p x1n x2p x2n bench_stage1
xstep clk xs.latch latch_step

.tran 5n {(release+2*window+5)*period} 0 20n
.save v(x1p) v(x1n) v(xs.rsts) v(xs.vocm)

* Drift over a window of an even number of cycles at each input, from the end of phase 2, so the
* alternating DAC code cancels. The first window starts two cycles after the release. Shorter
* windows and a shorter reset were tried and refused (design notes).
.control
run
let period = 976.5625e-9
let ends = (vector(4) * 0 + release + 2) * period - 20e-9
let ends[1] = (release + 2 + window) * period - 20e-9
let ends[2] = (release + 4 + window) * period - 20e-9
let ends[3] = (release + 4 + 2 * window) * period - 20e-9
let x1 = vector(4)
let k = 0
while k < 4
  let moment = ends[k]
  meas tran x1p_end find v(x1p) at=$&moment
  meas tran x1n_end find v(x1n) at=$&moment
  let x1[k] = x1p_end - x1n_end
  let k = k + 1
end
* the common mode must have settled by the first window, as the drift assumes
let moment = ends[0]
meas tran vocm_start find v(xs.vocm) at=$&moment
meas tran x1p_start find v(x1p) at=$&moment
meas tran x1n_start find v(x1n) at=$&moment
let start_cm_mv = abs((x1p_start + x1n_start) / 2 - vocm_start) * 1000
echo "start_cm_mv = $&start_cm_mv"
let drift_zero = (x1[1] - x1[0]) / window
let drift_one = (x1[3] - x1[2]) / window
* equivalent input offset: the drifts of the two inputs are 1 mV apart
let input_mv = drift_zero / (drift_one - drift_zero)
echo "drift_zero = $&drift_zero"
echo "drift_one = $&drift_one"
echo "input_mv = $&input_mv"
wrdata rsts.txt v(xs.rsts)
rusage time traniter
.endc
.end
