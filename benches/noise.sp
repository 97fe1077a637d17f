balancedmodulator noise: stage 1 sampled thermal noise in both phases and low-frequency noise in phase 2 from .noise, referred to the input
.include benches/phases.spice
.param period=976.5625n

* bench resistors are noiseless, so only the modulator's own noise is counted
vdd vdd 0 {vdd}
vsp sourcep 0 0.9 ac 1
vsn sourcen 0 0.9
rsp sourcep inp 2k noisy=0
rsn sourcen inn 2k noisy=0
csp inp 0 5p
csn inn 0 5p
vrp refsourcep 0 1.4
vrn refsourcen 0 0.4
rrp refsourcep refp 100 noisy=0
rrn refsourcen refn 100 noisy=0
crp refp 0 50p
crn refn 0 50p
iref vdd ibias 2u
rref ibias 0 10meg noisy=0
cref ibias 0 2p

xbias vdd 0 ibias vicm vocm vbp vbpc vbnc vbn bm_bias
xphases phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb bench_phases high={vdd}
vx2p x2p vocm 0
vx2n x2n vocm 0
xsc vdd 0 inp inn refp refn vicm sump sumn x1p x1n x2p x2n
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb bm_sc1
xota vdd 0 sump sumn x1n x1p vocm vbp vbpc vbnc vbn phi1 phi1b phi2 phi2b cmfb cmfb bm_ota1
xload vdd 0 x1p x1n refp refn vicm vicm vicm vocm vocm
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb bm_sc2

* holds for the nodes with no DC path in phase 2, centred on their values at the end of phase 2 of
* the twentieth cycle. Plain holds would leave the DC loop open, so the output of an OTA with 70 dB of
* gain would rail on microvolts of offset: each hold is a slow servo through a huge resistor, which
* closes the loop at DC only. The holds are 1 GOhm, not 1 TOhm, because the junction leakage of the
* switches on these nodes reaches 1 pA at 85 C.
vhcm holdcm 0 0
vhc holdcmfb 0 0
ehp holdp 0 vol='v(holdcm) + 0.5*(v(x1p)-v(x1n))'
ehn holdn 0 vol='v(holdcm) - 0.5*(v(x1p)-v(x1n))'
ehc holdc 0 vol='v(holdcmfb) + 0.5*(v(x1p)+v(x1n)) - v(vocm)'
rhp sump holdp 1G noisy=0
rhn sumn holdn 1G noisy=0
rhc cmfb holdc 1G noisy=0

* voltage across Cs1, both halves, and the temperature
ecs across 0 vol='v(xsc.topp)-v(xsc.botp)-v(xsc.topn)+v(xsc.botn)'
bkt kelvin 0 v=temper+273.15
rkt kelvin 0 1 noisy=0

* every node is saved: ngspice gives no noise data when .save names a list
.control
tran 2n 19523.25n
let last = length(time) - 1
let sp = v(sump)[last]
let sn = v(sumn)[last]
let sc = v(cmfb)[last]
let supply = v(vdd)[last]
let scm = (sp + sn) / 2
alter vhcm dc = $&scm
alter vhc dc = $&sc

* phase 2: top plates on the summing nodes, bottom plates on the reference
op
noise v(across) vsp dec 20 100k 10g
setplot noise2
let phase2 = onoise_total^2

* low band at the same point, 1 to 31.25 Hz and 31.25 Hz to 4 kHz (the lowest bin of the SNDR record
* upwards); each grid ends exactly on its band edges
noise v(across) vsp lin 122 1 31.25
setplot noise4
let below = onoise_total^2
noise v(across) vsp oct 8 31.25 4k
setplot noise6
let record = onoise_total^2

* phase 1: bottom plates on the input, top plates on vicm
alter @v.xphases.v1[dc] = $&tran1.supply
alter @v.xphases.v1b[dc] = 0
alter @v.xphases.v1e[dc] = $&tran1.supply
alter @v.xphases.v1eb[dc] = 0
alter @v.xphases.v2[dc] = 0
alter @v.xphases.v2b[dc] = $&tran1.supply
alter @v.xphases.v2e[dc] = 0
alter @v.xphases.v2eb[dc] = $&tran1.supply
alter @v.xphases.vdp[dc] = 0
alter @v.xphases.vdpb[dc] = $&tran1.supply
op
noise v(across) vsp dec 20 100k 10g
setplot noise8
let phase1 = onoise_total^2

* white sampled noise spreads over half the clock rate, so the 4 kHz band holds 1/128 of it
let inband = sqrt((noise2.phase2 + phase1) / 128) * 1e6
let phase1_uv = sqrt(phase1) * 1e6
let phase2_uv = sqrt(noise2.phase2) * 1e6
let celsius = op1.kelvin - 273.15
echo "temperature_c = $&celsius"
echo "phase1_uv = $&phase1_uv"
echo "phase2_uv = $&phase2_uv"
echo "inband_uv = $&inband"

* Low-frequency noise across Cs1 in phase 2 adds to the sampled charge as the input does, and it lies
* in the band already, so it counts whole, without the 1/128 of the sampled thermal noise. The low
* band holds the 1/f noise and the continuous white floor of the same point.
* The kit's flicker falls more slowly than 1/f (about f^-0.86 here), so the 1/f density at 1 Hz is
* taken to give the power of the record band; the measured density at 1 Hz would leave the model
* short there.
let flicker_inband = sqrt(noise4.below + noise6.record) * 1e6
let flicker_record = sqrt(noise6.record) * 1e6
let flicker_1hz = flicker_record / sqrt(ln(4000 / 31.25))
let flicker_corner = 4000 * (flicker_1hz / inband)^2
echo "flicker_inband_uv = $&flicker_inband"
echo "flicker_record_uv = $&flicker_record"
echo "flicker_uv_1hz = $&flicker_1hz"
echo "flicker_corner_hz = $&flicker_corner"
rusage time
.endc
.end
