balancedmodulator startup: 10 us supply ramp with rst held for 32 cycles after it
.include spice/bm_integ1.spice
.include spice/bm_integ2.spice
.include spice/bm_modulator.spice
.include benches/sources.spice
.include benches/solver.spice
.param period=976.5625n ramp=10u

* supply ramp; rst follows the supply and is released 32 cycles after the ramp
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vsp sourcep 0 0.9
vsn sourcen 0 0.9
xinput sourcep sourcen inp inn bench_input
xref refp refn bench_reference
xibias vdd ibias bench_ibias
vclk clksource 0 pwl(0 0 {ramp} 0) pulse(0 {vdd} {ramp} 1n 1n {period/2-1n} {period})
rclk clksource clk 50
vrst rst 0 pwl(0 0 {ramp} {vdd} {ramp+32*period} {vdd} {ramp+32*period+1n} 0)

xdut vdd 0 inp inn refp refn clk rst ibias dout bm_modulator
cdout dout 0 20f

* solver setting
xstep clk xdut.latch latch_step
.options bypass=1
.tran 5n 54.2u 0 20n uic
.save v(xdut.rsts) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vicm) v(xdut.xint1.sump) v(xdut.xint1.sumn)

.control
run

* OTA1 input common mode against vicm at the end of each of the first eight phase 2 after the
* synchronised reset falls, where the pair must already sit at its operating point
let period = 976.5625e-9
meas tran supply_on find v(vdd) at=20e-6
let half = supply_on / 2
meas tran release when v(xdut.rsts)=$&half fall=last
let last_moment = release + 8 * period - 20e-9
meas tran last_phase find v(vdd) at=$&last_moment
let worst_icm = 0 * last_phase
let k = 1
while k <= 8
  let moment = release + k * period - 20e-9
  meas tran sump_end find v(xdut.xint1.sump) at=$&moment
  meas tran sumn_end find v(xdut.xint1.sumn) at=$&moment
  meas tran vicm_end find v(xdut.vicm) at=$&moment
  let icm_error = abs((sump_end + sumn_end) / 2 - vicm_end) * 1000
  if icm_error > worst_icm
    let worst_icm = icm_error
  end
  let k = k + 1
end
echo "release_icm_error_mv = $&worst_icm"

* output common mode of both OTAs against VDD/2 at the end of the phase 2 that ends 40 us after the
* ramp; within a cycle the common mode moves with each integration
let settled = 10e-6 + 41 * period - 20e-9
meas tran supply find v(vdd) at=$&settled
meas tran x1p_end find v(xdut.x1p) at=$&settled
meas tran x1n_end find v(xdut.x1n) at=$&settled
meas tran x2p_end find v(xdut.x2p) at=$&settled
meas tran x2n_end find v(xdut.x2n) at=$&settled
let cm1_error = abs((x1p_end + x1n_end) / 2 - supply / 2) * 1000
let cm2_error = abs((x2p_end + x2n_end) / 2 - supply / 2) * 1000
echo "cm_error_mv = $&cm1_error"
echo "cm_error_mv = $&cm2_error"
rusage time
.endc
.end
