balancedmodulator loop1: OTA1 differential and common-mode loops in the phase 2 connection, Tian probes
.include benches/sources.spice
.include benches/phases.spice
.param period=976.5625n

vdd vdd 0 {vdd}
xref refp refn bench_reference
xibias vdd ibias bench_ibias
xbias vdd 0 ibias vicm vocm vbp vbpc vbnc vbn bm_bias
xphases phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb bench_phases high={vdd}
vsp sourcep 0 0.9
vsn sourcen 0 0.9
xinput sourcep sourcen inp inn bench_input
vx2 x2p vocm 0
vx2n x2n vocm 0

xsc vdd 0 inp inn refp refn vicm sump sumn lp ln x2p x2n
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb bm_sc1
xota vdd 0 sump sumn on op vocm vbp vbpc vbnc vbn phi1 phi1b phi2 phi2b cmfb cmgate bm_ota1
* stage 2 as load, its summing nodes at vicm and its outputs at vocm
xload vdd 0 lp ln refp refn vicm vicm vicm vocm vocm
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb bm_sc2

* probes at the outputs (differential) and between the CMFB capacitors and the sink gates (common mode)
vzp lp op dc 0 ac 0
izp 0 lp dc 0 ac 0
vzn ln on dc 0 ac 0
izn 0 ln dc 0 ac 0
vzc cmgate cmfb dc 0 ac 0
izc 0 cmgate dc 0 ac 0

* holds for the nodes with no DC path in phase 2, centred on their values at the end of phase 2 of
* the twentieth cycle. Plain holds would leave the DC loop open, so the output of an OTA with 70 dB of
* gain would rail on microvolts of offset: each hold is a slow servo through a huge resistor, which
* closes the loop at DC only. The holds are 1 GOhm, not 1 TOhm, because the junction leakage of the
* switches on these nodes reaches 1 pA at 85 C. The CMFB hold centres the output common mode on
* vocm, so the held output common mode only checks the hold, and the clocked one is the figure.
vhcm holdcm 0 0
vhc holdcmfb 0 0
ehp holdp 0 vol='v(holdcm) + 0.5*(v(lp)-v(ln))'
ehn holdn 0 vol='v(holdcm) - 0.5*(v(lp)-v(ln))'
ehc holdc 0 vol='v(holdcmfb) + 0.5*(v(lp)+v(ln)) - v(vocm)'
rhp sump holdp 1G
rhn sumn holdn 1G
rhc cmfb holdc 1G

* The drawn OTA1 comes back from extraction with its devices renumbered, so the tail's saturation
* voltage is read from a copy of XMT at the same gate, source and drain voltages.
etail tailcopy 0 xota.tail 0 1
xtail tailcopy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=2 nf=1

.save v(sump) v(sumn) v(cmfb) v(cmgate) v(op) v(on) v(lp) v(ln) v(vdd) v(xota.tail) v(vicm) v(vocm)
+ i(vzp) i(vzn) i(vzc)
.control
tran 2n 19523.25n
let last = length(time) - 1
let sp = v(sump)[last]
let sn = v(sumn)[last]
let sc = v(cmfb)[last]
let clocked_icm = (sp + sn) / 2
let clocked_ocm = (v(lp)[last] + v(ln)[last]) / 2
echo "clocked_input_cm_v = $&clocked_icm"
echo "clocked_output_cm_v = $&clocked_ocm"

* Output common mode against vocm at the ends of the phase 2 of cycles 9 to 12, the four after the
* release, where x1 stays within +/-0.6 V (it ramps by one packet a cycle). The figure is the one of
* largest magnitude, with its sign, from the last time point of each phase 2 (8 ns before phi2 falls).
let clock_period = 976.5625n
let ocm_error = ((v(lp) + v(ln)) / 2 - v(vocm)) * 1000
let worst_cm_error = 0
let cycle = 9
dowhile cycle <= 12
  let phase2_end = cycle * clock_period - 8n
  let index = floor(mean(time le phase2_end) * length(time) + 0.5) - 1
  let cm_error = ocm_error[index]
  if abs(cm_error) > abs(worst_cm_error)
    let worst_cm_error = cm_error
  end
  let cycle = cycle + 1
end
echo "ota1_cm_error_mv = $&worst_cm_error"
let scm = (sp + sn) / 2
alter vhcm dc = $&scm
alter vhc dc = $&sc
op
let held_icm = (v(sump) + v(sumn)) / 2
let out_cm = (v(op) + v(on)) / 2
let tail_margin = (v(vdd) - v(xota.tail) - @m.xtail.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
echo "input_cm_v = $&held_icm"
echo "held_output_cm_v = $&out_cm"
echo "tail_margin_mv = $&tail_margin"

* differential loop: voltage, then current injection
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 180
ac dec 20 10 1g
let tv = -(v(op) - v(on)) / (v(lp) - v(ln))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 20 10 1g
let io = i(vzp) - i(vzn)
let ti = io / (2 - io)
let tdm = (ac1.tv * ti - 1) / (2 + ac1.tv + ti)
let tdm_db = db(tdm)
let tdm_ph = 180 / pi * cph(tdm)
meas ac dm_gain_db find tdm_db at=100
meas ac dm_crossover when tdm_db=0
meas ac dm_phase find tdm_ph when tdm_db=0
let pm = 180 + dm_phase
echo "pm_deg = $&pm"

* common-mode loop
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzc[acmag] = 1
ac dec 20 10 1g
let tvc = -v(cmfb) / v(cmgate)
alter @vzc[acmag] = 0
alter @izc[acmag] = 1
ac dec 20 10 1g
let ioc = i(vzc)
let tic = ioc / (1 - ioc)
let tcm = (ac3.tvc * tic - 1) / (2 + ac3.tvc + tic)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac cm_crossover when tcm_db=0
meas ac cm_phase find tcm_ph when tcm_db=0
let cmpm = 180 + cm_phase
echo "cm_pm_deg = $&cmpm"
rusage time
.endc
.end
