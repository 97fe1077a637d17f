balancedmodulator pair: gate-voltage difference of the OTA1 input pair at its operating current
* The two devices copy the pair of bm_ota1 (150/2, well on source), each at half the 30 uA tail.
vdd vdd 0 {vdd}
vs source 0 {vdd-0.25}
id1 g1 0 15u
id2 g2 0 15u
xm1 g1 g1 source source sky130_fd_pr__pfet_01v8 W=150 L=2 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
xm2 g2 g2 source source sky130_fd_pr__pfet_01v8 W=150 L=2 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
.control
op
let offset = (v(g1) - v(g2)) * 1000
echo "pair_offset_mv = $&offset"
rusage time
.endc
.end
