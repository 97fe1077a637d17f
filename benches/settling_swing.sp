balancedmodulator settling_swing: first integrator on the largest packet from x1 near 0.35 V to 0.6 V, both signs
.include spice/bm_integ1.spice
.include spice/bm_integ2.spice
.include benches/stage1.spice
.include benches/sources.spice
.include benches/solver.spice
.param period=976.5625n release=16 stretch=1 sign=1
.csparam first={release}

* Two packets of 0.17 V (+/-0.2 V input against the opposite DAC code) take x1 to about 0.34 V, and
* a third at +/-0.8 V adds 0.26 V. The input steps in the phase 2 of the second packet. stretch holds
* clk low from the third packet's phase 2 on, so only that phase is longer.
vsp sourcep 0 pwl(0 {0.9+0.1*sign} {(release+1.75)*period} {0.9+0.1*sign} {(release+1.75)*period+1n} {0.9+0.4*sign})
vsn sourcen 0 pwl(0 {0.9-0.1*sign} {(release+1.75)*period} {0.9-0.1*sign} {(release+1.75)*period+1n} {0.9-0.4*sign})
vdd vdd 0 {vdd}
xinput sourcep sourcen inp inn bench_input
xref refp refn bench_reference
xibias vdd ibias bench_ibias
vclk pulsed 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
bclk clksource 0 v = v(pulsed) * ((time < {(release+2.5)*period+5n}) || ({stretch} < 2) ? 1 : 0)
rclk clksource clk 50
* rst falls in the middle of the phase 2 before the release, away from both comparator clock edges
vrst rst 0 pwl(0 {vdd} {(release-0.25)*period} {vdd} {(release-0.25)*period+1n} 0)
vcode dout 0 {vdd*(1-sign)/2}
vx2p x2p 0 0.9
vx2n x2n 0 0.9

xs vdd inp inn refp refn clk rst ibias dout x1p x1n x2p x2n bench_stage1
xstep clk xs.latch latch_step
.save v(x1p) v(x1n) v(vdd) v(xs.rsts)

* x1 from the end of the third packet's phase 1 to the end of its phase 2, for each sign and phase
* length; the OTA1 devices are not probed, since the extracted cell renames them
.control
let period = 976.5625e-9
set released = 1
foreach polarity 1 -1
  foreach length 1 10
    alterparam sign = $polarity
    alterparam stretch = $length
    reset
    let start = (first + 2.5) * period - 20e-9
    let stop = (first + 3) * period
    if $length > 1
      let stop = (first + 7.5) * period
    end
    let finish = stop + 20e-9
    tran 2n $&finish 0 10n
    meas tran release when v(xs.rsts)=0.7 fall=last
    let release_cycle = release / period
    echo "release_cycle = $&release_cycle"
    if abs(release_cycle - first) > 0.1
      set released = 0
    end
    meas tran x1pstart find v(x1p) at=$&start
    meas tran x1nstart find v(x1n) at=$&start
    meas tran x1pstop find v(x1p) at=$&stop
    meas tran x1nstop find v(x1n) at=$&stop
    let x1start = x1pstart - x1nstart
    let x1stop = x1pstop - x1nstop
    let step = x1stop - x1start
  end
end

* residual against the long phase for each sign, only if every run released in the intended cycle; where x1
* starts and ends in the normal phase
if $released = 1
  let residual = abs(tran1.step - tran2.step) / abs(tran2.step) * 100
  echo "residual_pct = $&residual"
  let residual = abs(tran3.step - tran4.step) / abs(tran4.step) * 100
  echo "residual_pct = $&residual"
else
  echo "a run released away from the intended cycle: no residual"
end
echo "step_v = $&tran2.step"
echo "step_v = $&tran4.step"
echo "x1_start_v = $&tran1.x1start"
echo "x1_start_v = $&tran3.x1start"
echo "x1_end_v = $&tran1.x1stop"
echo "x1_end_v = $&tran3.x1stop"
rusage time traniter
.endc
.end
