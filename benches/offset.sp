balancedmodulator offset: first integrator drift at 0 and 1 mV differential inputs
.include spice/bm_integ1.spice
.include spice/bm_integ2.spice
.include benches/stage1.spice
.include benches/sources.spice
.param period=976.5625n release=16

* 0 mV for the first 10 cycles after release, then 1 mV; the DAC code alternates
vdd vdd 0 {vdd}
vsp sourcep 0 pwl(0 0.9 {(release+9.75)*period} 0.9 {(release+9.75)*period+1n} 0.9005)
vsn sourcen 0 pwl(0 0.9 {(release+9.75)*period} 0.9 {(release+9.75)*period+1n} 0.8995)
xinput sourcep sourcen inp inn bench_input
xref refp refn bench_reference
xibias vdd ibias bench_ibias
xclock clk bench_clock high={vdd}
vrst rst 0 pwl(0 {vdd} {(release-1.5)*period} {vdd} {(release-1.5)*period+1n} 0)
vcode dout 0 pulse(0 {vdd} 30n 1n 1n {period-1n} {2*period})
vx2p x2p 0 0.9
vx2n x2n 0 0.9

xs vdd inp inn refp refn clk rst ibias dout x1p x1n x2p x2n bench_stage1

.tran 5n {(release+21)*period} 0 20n
.save v(x1p) v(x1n)

* drift over 8 cycles at each input, from the end of phase 2: the drift per two cycles is steady
* from the second cycle after the release on (within 3 %, one sample over 36 cycles), and 8 cycles
* read the offset of that sample within 0.01 mV of 16 (design notes)
.meas tran x1ap find v(x1p) at={(release+2)*period-20n}
.meas tran x1an find v(x1n) at={(release+2)*period-20n}
.meas tran x1a param='x1ap-x1an'
.meas tran x1bp find v(x1p) at={(release+10)*period-20n}
.meas tran x1bn find v(x1n) at={(release+10)*period-20n}
.meas tran x1b param='x1bp-x1bn'
.meas tran x1cp find v(x1p) at={(release+12)*period-20n}
.meas tran x1cn find v(x1n) at={(release+12)*period-20n}
.meas tran x1c param='x1cp-x1cn'
.meas tran x1dp find v(x1p) at={(release+20)*period-20n}
.meas tran x1dn find v(x1n) at={(release+20)*period-20n}
.meas tran x1d param='x1dp-x1dn'
.meas tran drift_zero param='(x1b-x1a)/8'
.meas tran drift_one param='(x1d-x1c)/8'
* equivalent input offset: the drifts of the two inputs are 1 mV apart
.meas tran input_mv param='drift_zero/(drift_one-drift_zero)'
.end
