balancedmodulator clock generator: pair skew, non-overlap gap, early lead and edges on the modulator's loads
.include benches/sources.spice
.param period=976.5625n
.csparam supply={vdd}

* clock, reset asserted, released after cycle 2 and asserted again in cycle 6, a bit that toggles
* every cycle so that both DAC codes occur
vdd vdd 0 {vdd}
xclock clk bench_clock high={vdd}
vrst rst 0 pwl(0 {vdd} {2.5*period} {vdd} {2.5*period+1n} 0 {6.5*period} 0 {6.5*period+1n} {vdd})
vbit dout 0 pulse(0 {vdd} 30n 1n 1n {period-1n} {2*period})

xdut vdd 0 clk rst dout phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ dacp dacpb dacn dacnb rsts rstsb latch bm_clkgen

* bias levels for the held nodes
xibias vdd ibias bench_ibias
xbias vdd 0 ibias vicm vocm vbp vbpc vbnc vbn bm_bias

* signal nodes held where they sit in the modulator
* x2 is 0.1 V apart so that the comparator decides at once.
vinp inp 0 0.9
vinn inn 0 0.9
xref refp refn bench_reference
esump sump 0 vicm 0 1
esumn sumn 0 vicm 0 1
esum2p sum2p 0 vicm 0 1
esum2n sum2n 0 vicm 0 1
ex1p x1p 0 vocm 0 1
ex1n x1n 0 vocm 0 1
bx2p x2p 0 v=v(vocm)+0.05
bx2n x2n 0 v=v(vocm)-0.05
ecmfb1 cmfb1 0 vbn 0 1
ecmfb2 cmfb2 0 vbn 0 1

* every gate that the clock lines drive in the modulator
xsc1 vdd 0 inp inn refp refn vicm sump sumn x1p x1n x2p x2n
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb bm_sc1
xsc2 vdd 0 x1p x1n refp refn vicm sum2p sum2n x2p x2n
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb bm_sc2
xota1 vdd 0 sump sumn x1n x1p vocm vbp vbpc vbnc vbn phi1 phi1b phi2 phi2b cmfb1 cmfb1 bm_ota1
xota2 vdd 0 sum2p sum2n x2n x2p vocm vbp vbpc vbnc vbn phi1 phi1b phi2 phi2b cmfb2 cmfb2 bm_ota2
xcomp vdd 0 x2p x2n latch vbn decision decisionb bm_comp

* The step is left to the truncation error, which with trtol=1 puts 5 to 10 ps steps on the
* edges. The crossings then agree within 1 ps with a run at reltol 1e-5 and 20 ps steps.
.options trtol=1 reltol=1e-4
.save v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b) v(phi2e) v(phi2eb)
+ v(dacp) v(dacpb) v(dacn) v(dacnb) v(rsts) v(rstsb) v(latch)

* Every crossing is counted from the middle of phase 2 of cycle 1 and the window closes in
* phase 1 of cycle 8, so the number of edges of each line is fixed by the stimulus. A measure
* that fails is counted, and no figure is printed after one. Intervals come from trig and targ,
* because a single crossing time is kept to only 1 ps.
.control
set num_threads=1
let period = 976.5625e-9
let mid = supply / 2
let low = supply / 10
let high = supply * 9 / 10
let start = 1.75 * period
let stop = 8.75 * period
tran 1p $&stop 0 1n
let failures = 0

* rising edges of each line after start, as many as falling ones
let edges_phi1 = 7
let edges_phi1b = 7
let edges_phi1e = 7
let edges_phi1eb = 7
let edges_phi2 = 7
let edges_phi2b = 7
let edges_phi2e = 7
let edges_phi2eb = 7
let edges_dacp = 5
let edges_dacpb = 5
let edges_dacn = 2
let edges_dacnb = 2
let edges_rsts = 1
let edges_rstsb = 1
let edges_latch = 7

* Each interval starts from a sentinel of 1 s, which no real one reaches.
* skew: each pair at its true line's rising and falling crossings
let skew = 0
foreach pair phi1 phi1e phi2 phi2e dacp dacn rsts
  let worst = 0
  let k = 1
  while k <= edges_$pair
    let apart = 1
    meas tran apart trig v($pair) val=mid rise=$&k td=$&start targ v({$pair}b) val=mid fall=$&k td=$&start
    if apart > stop
      let failures = failures + 1
    else
      if abs(apart) > worst
        let worst = abs(apart)
      end
    end
    let apart = 1
    meas tran apart trig v($pair) val=mid fall=$&k td=$&start targ v({$pair}b) val=mid rise=$&k td=$&start
    if apart > stop
      let failures = failures + 1
    else
      if abs(apart) > worst
        let worst = abs(apart)
      end
    end
    let k = k + 1
  end
  let skew_$pair = worst * 1e12
  if worst > skew
    let skew = worst
  end
end

* gap: phi2 and each DAC gate against phi1, which is looked for from a quarter period earlier
let gap = period
foreach line phi2 dacp dacn
  let k = 1
  while k <= edges_$line
    let t_line = -1
    meas tran t_line when v($line)=mid rise=$&k td=$&start
    if t_line < 0
      let failures = failures + 1
    else
      let back = t_line - period / 4
      let apart = 1
      meas tran apart trig v(phi1) val=mid fall=1 td=$&back targ v($line) val=mid rise=$&k td=$&start
      if apart > stop
        let failures = failures + 1
      else
        if apart < gap
          let gap = apart
        end
      end
    end
    let t_line = -1
    meas tran t_line when v($line)=mid fall=$&k td=$&start
    if t_line < 0
      let failures = failures + 1
    else
      let back = t_line - period / 4
      let apart = 1
      meas tran apart trig v($line) val=mid fall=$&k td=$&start targ v(phi1) val=mid rise=1 td=$&back
      if apart > stop
        let failures = failures + 1
      else
        if apart < gap
          let gap = apart
        end
      end
    end
    let k = k + 1
  end
end

* early lead: each early phase's fall ahead of its phase's fall
let early = period
foreach phase phi1 phi2
  let k = 1
  while k <= edges_$phase
    let apart = 1
    meas tran apart trig v({$phase}e) val=mid fall=$&k td=$&start targ v($phase) val=mid fall=$&k td=$&start
    if apart > stop
      let failures = failures + 1
    else
      if apart < early
        let early = apart
      end
    end
    let k = k + 1
  end
end

* edges: 10 to 90 % of every line, each rise and each fall
let edge = 0
foreach line phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb latch
  let k = 1
  while k <= edges_$line
    let apart = 1
    meas tran apart trig v($line) val=low rise=$&k td=$&start targ v($line) val=high rise=$&k td=$&start
    if apart > stop
      let failures = failures + 1
    else
      if apart > edge
        let edge = apart
      end
    end
    let apart = 1
    meas tran apart trig v($line) val=high fall=$&k td=$&start targ v($line) val=low fall=$&k td=$&start
    if apart > stop
      let failures = failures + 1
    else
      if apart > edge
        let edge = apart
      end
    end
    let k = k + 1
  end
end

if failures > 0
  echo "failed_measures = $&failures"
else
  let skew_ps = skew * 1e12
  let gap_ns = gap * 1e9
  let early_ns = early * 1e9
  let edge_ns = edge * 1e9
  echo "skew_phi1_ps = $&skew_phi1"
  echo "skew_phi1e_ps = $&skew_phi1e"
  echo "skew_phi2_ps = $&skew_phi2"
  echo "skew_phi2e_ps = $&skew_phi2e"
  echo "skew_dacp_ps = $&skew_dacp"
  echo "skew_dacn_ps = $&skew_dacn"
  echo "skew_rsts_ps = $&skew_rsts"
  echo "skew_ps = $&skew_ps"
  echo "gap_ns = $&gap_ns"
  echo "early_ns = $&early_ns"
  echo "edge_ns = $&edge_ns"
end
rusage time
.endc
.end
