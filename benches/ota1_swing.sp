balancedmodulator ota1_swing: OTA1 differential DC gain with x1 held at +0.6 V and -0.6 V
.include benches/sources.spice
.include benches/phases.spice
.param cm_shift=0

vdd vdd 0 {vdd}
xibias vdd ibias bench_ibias
xbias vdd 0 ibias vicm vocm vbp vbpc vbnc vbn bm_bias
xphases phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb bench_phases high={vdd}

* inputs at vicm, outputs wired as in the first integrator (x1p from the inverting output)
esp sump 0 vol='v(vicm) + 0.5*v(drive)'
esn sumn 0 vol='v(vicm) - 0.5*v(drive)'
xota vdd 0 sump sumn x1n x1p vocm vbp vbpc vbnc vbn phi1 phi1b phi2 phi2b cmfb cmfb bm_ota1

* output holds
* Each hold is a servo behind 1 GOhm and 1 F, so it sets the operating point and is open from a
* fraction of a hertz up. The differential one sets x1 through the input, the common-mode one sets
* the output common mode to vocm (plus cm_shift) through the CMFB node, as the SC CMFB does in the loop.
* The gain is read at 10 Hz from the OTA's own inputs and outputs.
vtarget target 0 0
vshift cmshift 0 {cm_shift}
edm dmerror 0 vol='100 * (v(x1p) - v(x1n) - v(target))'
rdm dmerror dmhold 1G
cdm dmhold 0 1
vac drive dmhold dc 0 ac 1
ecm cmerror 0 vol='v(vbn) + 100 * (0.5 * (v(x1p) + v(x1n)) - v(vocm) - v(cmshift))'
rcm cmerror cmhold 1G
ccm cmhold 0 1
ecmfb cmfb 0 cmhold 0 1

.control
* x1 settles within +/-0.49 V at 0.8 FS (whole modulator from reset, ss_hot and ss_cold), so the
* hold is 0.1 V beyond that
let extreme = 0.6
set reached = 1

* x1 at +0.6 V, -0.6 V and zero
* The output devices are not probed: the extracted cell renames them.
foreach level 1 -1 0
  let value = $level * extreme
  alter vtarget dc = $&value
  op
  let x1 = v(x1p) - v(x1n)
  let cm = (v(x1p) + v(x1n)) / 2
  if abs(x1 - value) > 1e-3 | abs(cm - v(vocm) - v(cmshift)) > 1e-3
    set reached = 0
  end
  echo "x1_v = $&x1"
  echo "output_cm_v = $&cm"

  ac lin 1 10 10
  let gain_db = db(-(v(x1p) - v(x1n)) / (v(sump) - v(sumn)))
end

* the row takes the lower extreme, and only when every hold reached its target within 1 mV
let plus = ac1.gain_db
let minus = ac2.gain_db
let zero = ac3.gain_db
echo "gain_plus_db = $&plus"
echo "gain_minus_db = $&minus"
echo "gain_zero_db = $&zero"
let lowest = plus
if minus < plus
  let lowest = minus
end
if $reached = 1
  echo "gain_db = $&lowest"
else
  echo "a hold missed its target: no gain figure"
end
rusage time
.endc
.end
