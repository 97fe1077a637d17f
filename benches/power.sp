balancedmodulator power: supply power over 32 cycles after 16, mid-scale input
.include spice/bm_integ1.spice
.include spice/bm_integ2.spice
.include spice/bm_modulator.spice
.include benches/sources.spice
.include benches/solver.spice
.param period=976.5625n

* supplies and sources (the bias current is drawn from vdd too)
vdd vdd 0 {vdd}
vsp sourcep 0 1.0
vsn sourcen 0 0.8
xinput sourcep sourcen inp inn bench_input
xref refp refn bench_reference
xibias vdd ibias bench_ibias
xclock clk bench_clock high={vdd}
vrst rst 0 pwl(0 {vdd} {14.5*period} {vdd} {14.5*period+1n} 0)

xdut vdd 0 inp inn refp refn clk rst ibias dout bm_modulator
cdout dout 0 20f

* solver setting
xstep clk xdut.latch latch_step
.options bypass=1
.tran 5n {48*period} 0 20n
.save i(vdd)
.meas tran supply_current avg i(vdd) from={16*period} to={48*period}
.meas tran supply_uw param='-supply_current*vdd*1e6'
.end
