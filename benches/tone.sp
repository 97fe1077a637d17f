balancedmodulator tone: 0.5 FS sine at 2 kHz through the whole modulator, 640 cycles after reset
.include spice/bm_integ1.spice
.include spice/bm_integ2.spice
.include spice/bm_modulator.spice
.include benches/sources.spice
.include benches/solver.spice
.param period=976.5625n

* supplies and sources
vdd vdd 0 {vdd}
vsp sourcep 0 sin(0.9 0.25 2k {8*period})
vsn sourcen 0 sin(0.9 -0.25 2k {8*period})
xinput sourcep sourcen inp inn bench_input
xref refp refn bench_reference
xibias vdd ibias bench_ibias
xclock clk bench_clock high={vdd}
vrst rst 0 pwl(0 {vdd} {7.5*period} {vdd} {7.5*period+1n} 0)

* modulator, loaded by the decimator input
xdut vdd 0 inp inn refp refn clk rst ibias dout bm_modulator
cdout dout 0 20f

* The circuit starts from its operating point, so eight cycles of reset clear the loop, as in the
* DC runs. Then 640 cycles and two for the synchroniser and the last window. Device bypass moved the
* sine residual by 0.12 mVrms. An x2 of some tens of microvolts is inside the solver's tolerance
* and may be decided either way here; the comparator bench judges those decisions with steps of at
* most 0.5 ns (design notes).
xstep clk xdut.latch latch_step
.options bypass=1
.tran 5n {650*period} 0 20n
.save v(dout) v(xdut.rsts) v(xdut.latch) v(xdut.x2p) v(xdut.x2n)
.control
run
wrdata dout.txt v(dout) v(xdut.rsts) v(xdut.latch) v(xdut.x2p) v(xdut.x2n)
rusage time traniter
.endc
.end
