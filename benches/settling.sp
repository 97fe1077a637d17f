balancedmodulator settling: first integrator on the largest packet, normal and ten times longer phase 2
.include spice/bm_integ1.spice
.include spice/bm_integ2.spice
.include benches/stage1.spice
.include benches/sources.spice
.include benches/solver.spice
.param period=976.5625n release=16 stretch=1 sign=1
.csparam first={release}

* +/-0.8 V input against the opposite DAC code: 0.26 V of x1 in one phase 2
* stretch holds clk low after the packet cycle starts, so only its phase 2 is longer; ibias_scale is
* for the low-bias run of make corners
.param ibias_scale=1
vdd vdd 0 {vdd}
vsp sourcep 0 {0.9+0.4*sign}
vsn sourcen 0 {0.9-0.4*sign}
xinput sourcep sourcen inp inn bench_input
xref refp refn bench_reference
iref vdd ibias {2u*ibias_scale}
rref ibias 0 10meg
cref ibias 0 2p
vclk pulsed 0 dc 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
bclk clksource 0 v = v(pulsed) * ((time < {(release+0.5)*period+5n}) || ({stretch} < 2) ? 1 : 0)
rclk clksource clk 50
vrst rst 0 pwl(0 {vdd} {(release-0.25)*period} {vdd} {(release-0.25)*period+1n} 0)
vcode dout 0 {vdd*(1-sign)/2}
vx2p x2p 0 0.9
vx2n x2n 0 0.9

xs vdd inp inn refp refn clk rst ibias dout x1p x1n x2p x2n bench_stage1
xstep clk xs.latch latch_step

* The drawn OTA1 comes back from extraction with its devices renumbered, so the tail's saturation
* voltage is read from a copy of XMT at the same gate, source and drain voltages.
etail tailcopy 0 xs.xint1.xota1.tail 0 1
xtail tailcopy xs.vbp vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=2 nf=1
* The switches that are off in phase 2 with a terminal on a summing node or a top plate (XMTVPN,
* XMTVNN, XMRCMP, XMRCMN, XMRSUM) are copied at their terminal voltages, so the bench can add up
* the charge their channels pass during the packet in either view. The drain current of a copy
* leaves out its junction and overlap capacitances.
etvpd tvpd 0 xs.xint1.xsc1.topp 0 1
etvpg tvpg 0 xs.phi1e 0 1
etvps tvps 0 xs.vicm 0 1
xtvp tvpd tvpg tvps 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
etvnd tvnd 0 xs.xint1.xsc1.topn 0 1
etvng tvng 0 xs.phi1e 0 1
etvns tvns 0 xs.vicm 0 1
xtvn tvnd tvng tvns 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ercpd rcpd 0 xs.xint1.sump 0 1
ercpg rcpg 0 xs.rsts 0 1
ercps rcps 0 xs.vicm 0 1
xrcp rcpd rcpg rcps 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ercnd rcnd 0 xs.xint1.sumn 0 1
ercng rcng 0 xs.rsts 0 1
ercns rcns 0 xs.vicm 0 1
xrcn rcnd rcng rcns 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ersumd rsumd 0 xs.xint1.sump 0 1
ersumg rsumg 0 xs.rsts 0 1
ersums rsums 0 xs.xint1.sumn 0 1
xrsum rsumd rsumg rsums 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(x1p) v(x1n) v(xs.xint1.sump) v(xs.xint1.sumn) v(vdd) v(xs.xint1.xota1.tail) v(xs.rsts) v(xs.phi2e)
+ @m.xtvp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xtvn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xrcp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrcn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xrsum.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xtail.msky130_fd_pr__pfet_01v8[vdsat]

* x1 from the end of the first phase 1 after the release, which holds the kick of the reset switches,
* to the end of the phase 2 that follows, for each sign and phase length
.control
let period = 976.5625e-9

alterparam sign = 1
alterparam stretch = 1
reset
let start = (first + 0.5) * period - 20e-9
let stop = (first + 1) * period
let finish = stop + 20e-9
tran 2n $&finish 0 10n
meas tran release when v(xs.rsts)=0.7 fall=last
meas tran x1pstart find v(x1p) at=$&start
meas tran x1nstart find v(x1n) at=$&start
meas tran x1pstop find v(x1p) at=$&stop
meas tran x1nstop find v(x1n) at=$&stop
meas tran sumlowp min v(xs.xint1.sump) from=$&start to=$&stop
meas tran sumlown min v(xs.xint1.sumn) from=$&start to=$&stop
let step = x1pstop - x1nstop - x1pstart + x1nstart
let margin = (v(vdd) - v(xs.xint1.xota1.tail) - @m.xtail.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
meas tran tail_low min margin from=$&start to=$&stop
meas tran packet when v(xs.phi2e)=0.7 rise=1 td=$&start
meas tran qtvp integ @m.xtvp.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qtvn integ @m.xtvn.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qrcp integ @m.xrcp.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qrcn integ @m.xrcn.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qrsum integ @m.xrsum.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
let offcharge = abs(qtvp) + abs(qtvn) + abs(qrcp) + abs(qrcn) + abs(qrsum)

alterparam sign = 1
alterparam stretch = 10
reset
let start = (first + 0.5) * period - 20e-9
let stop = (first + 5.5) * period
let finish = stop + 20e-9
tran 2n $&finish 0 10n
meas tran release when v(xs.rsts)=0.7 fall=last
meas tran x1pstart find v(x1p) at=$&start
meas tran x1nstart find v(x1n) at=$&start
meas tran x1pstop find v(x1p) at=$&stop
meas tran x1nstop find v(x1n) at=$&stop
meas tran sumlowp min v(xs.xint1.sump) from=$&start to=$&stop
meas tran sumlown min v(xs.xint1.sumn) from=$&start to=$&stop
let step = x1pstop - x1nstop - x1pstart + x1nstart
let margin = (v(vdd) - v(xs.xint1.xota1.tail) - @m.xtail.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
meas tran tail_low min margin from=$&start to=$&stop
meas tran packet when v(xs.phi2e)=0.7 rise=1 td=$&start
meas tran qtvp integ @m.xtvp.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qtvn integ @m.xtvn.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qrcp integ @m.xrcp.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qrcn integ @m.xrcn.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qrsum integ @m.xrsum.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
let offcharge = abs(qtvp) + abs(qtvn) + abs(qrcp) + abs(qrcn) + abs(qrsum)

alterparam sign = -1
alterparam stretch = 1
reset
let start = (first + 0.5) * period - 20e-9
let stop = (first + 1) * period
let finish = stop + 20e-9
tran 2n $&finish 0 10n
meas tran release when v(xs.rsts)=0.7 fall=last
meas tran x1pstart find v(x1p) at=$&start
meas tran x1nstart find v(x1n) at=$&start
meas tran x1pstop find v(x1p) at=$&stop
meas tran x1nstop find v(x1n) at=$&stop
meas tran sumlowp min v(xs.xint1.sump) from=$&start to=$&stop
meas tran sumlown min v(xs.xint1.sumn) from=$&start to=$&stop
let step = x1pstop - x1nstop - x1pstart + x1nstart
let margin = (v(vdd) - v(xs.xint1.xota1.tail) - @m.xtail.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
meas tran tail_low min margin from=$&start to=$&stop
meas tran packet when v(xs.phi2e)=0.7 rise=1 td=$&start
meas tran qtvp integ @m.xtvp.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qtvn integ @m.xtvn.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qrcp integ @m.xrcp.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qrcn integ @m.xrcn.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qrsum integ @m.xrsum.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
let offcharge = abs(qtvp) + abs(qtvn) + abs(qrcp) + abs(qrcn) + abs(qrsum)

alterparam sign = -1
alterparam stretch = 10
reset
let start = (first + 0.5) * period - 20e-9
let stop = (first + 5.5) * period
let finish = stop + 20e-9
tran 2n $&finish 0 10n
meas tran release when v(xs.rsts)=0.7 fall=last
meas tran x1pstart find v(x1p) at=$&start
meas tran x1nstart find v(x1n) at=$&start
meas tran x1pstop find v(x1p) at=$&stop
meas tran x1nstop find v(x1n) at=$&stop
meas tran sumlowp min v(xs.xint1.sump) from=$&start to=$&stop
meas tran sumlown min v(xs.xint1.sumn) from=$&start to=$&stop
let step = x1pstop - x1nstop - x1pstart + x1nstart
let margin = (v(vdd) - v(xs.xint1.xota1.tail) - @m.xtail.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
meas tran tail_low min margin from=$&start to=$&stop
meas tran packet when v(xs.phi2e)=0.7 rise=1 td=$&start
meas tran qtvp integ @m.xtvp.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qtvn integ @m.xtvn.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qrcp integ @m.xrcp.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qrcn integ @m.xrcn.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
meas tran qrsum integ @m.xrsum.msky130_fd_pr__nfet_01v8_lvt[id] from=$&packet to=$&stop
let offcharge = abs(qtvp) + abs(qtvn) + abs(qrcp) + abs(qrcn) + abs(qrsum)

* residual against the long phase, lowest summing node in the normal one, for each sign
let residual = abs(tran1.step - tran2.step) / abs(tran2.step) * 100
echo "residual_pct = $&residual"
let residual = abs(tran3.step - tran4.step) / abs(tran4.step) * 100
echo "residual_pct = $&residual"
echo "step_v = $&tran2.step"
echo "step_v = $&tran4.step"
echo "sum_low_v = $&tran1.sumlowp"
echo "sum_low_v = $&tran1.sumlown"
echo "sum_low_v = $&tran3.sumlowp"
echo "sum_low_v = $&tran3.sumlown"
let charge = tran1.offcharge * 1e18
echo "off_charge_ac = $&charge"
let charge = tran3.offcharge * 1e18
echo "off_charge_ac = $&charge"
echo "tail_margin_mv = $&tran1.tail_low"
echo "tail_margin_mv = $&tran3.tail_low"
let release_cycle = tran1.release / period
echo "release_cycle = $&release_cycle"
let release_cycle = tran2.release / period
echo "release_cycle = $&release_cycle"
rusage time traniter
.endc
.end
