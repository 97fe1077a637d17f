#!/usr/bin/env tclsh
# First integrator at nine DC inputs, each integrated alone after a reset cycle, with bench phase
# sources that repeat the edges of bm_clkgen measured at the same corner

set root [pwd]
source [file join $root benches simulate.tcl]
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set period 976.5625e-9
set levels {-0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8}
set settle 6

# planned tolerance; make corners reruns it ten times tighter
set reltol 1e-6
foreach name {SIGNOFF_RELTOL SIGNOFF_reltol} {
    if {[info exists ::env($name)]} { set reltol $::env($name) }
}
if {![string is double -strict $reltol] || $reltol <= 0} {
    puts stderr "linearity: reltol must be a positive number, not '$reltol'"
    exit 1
}

set lines {phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb}

proc figures {module arguments} {
    global root
    cd $root
    if {[catch {exec python3 -m measure.$module {*}$arguments} output]} {
        puts stderr "linearity: $output"
        exit 1
    }
    puts $output
}

set common [list \
    ".include $::env(SIGNOFF_HEADER)" \
    ".include $::env(SIGNOFF_NETLIST)" \
    ".include $root/spice/bm_integ1.spice" \
    ".include $root/spice/bm_integ2.spice" \
    ".include $root/benches/sources.spice" \
    "vdd vdd 0 $vdd" \
    "xref refp refn bench_reference" \
    "xibias vdd ibias bench_ibias" \
    "vx2p x2p 0 0.9" \
    "vx2n x2n 0 0.9"]

# the settled state: the stage 1 fixture with the DAC code at 1 and rst high, run until the SC
# common-mode loops have settled. Their nodes have no DC path in phase 2, so the operating point of the
# fixture below starts from these values instead of from leakage.
set held {xs.xint1.cmfb xint1.cmfb xs.xint2.cmfb xint2.cmfb x1p x1p x1n x1n xs.loadp loadp xs.loadn loadn}
set fixture [list \
    ".include $root/benches/stage1.spice" \
    ".include $root/benches/solver.spice" \
    "vsp sourcep 0 0.9" \
    "vsn sourcen 0 0.9" \
    "xinput sourcep sourcen inp inn bench_input" \
    "xclock clk bench_clock high=$vdd" \
    "vcode dout 0 $vdd" \
    "xs vdd inp inn refp refn clk rst ibias dout x1p x1n x2p x2n bench_stage1"]
set report {}
set index 0
foreach {node name} $held {
    incr index
    lappend report "meas tran held$index find v($node) at=[expr {26 * $period - 20e-9}]" "echo \"held $name \$&held$index\""
}
lappend report "meas tran vocm_end find v(xs.vocm) at=[expr {26 * $period - 20e-9}]" "echo \"held vocm \$&vocm_end\"" \
    "meas tran rsts_low min v(xs.rsts) from=[expr {$period}] to=[expr {26 * $period}]" "echo \"held rsts_low \$&rsts_low\""
simulate $folder settled [join [concat [list "balancedmodulator linearity: settled state of the stage 1 fixture"] \
    $common $fixture [list \
    "xstep clk xs.latch latch_step" \
    "vrst rst 0 $vdd" \
    ".tran 5n [expr {26 * $period}] 0 20n" \
    ".save [join [lmap {node name} $held {string cat v( $node )}]] v(xs.vocm) v(xs.rsts)" \
    ".control" \
    "run"] \
    $report [list \
    "rusage time" \
    ".endc" \
    ".end"]] "\n"] linearity

set handle [open [file join $folder settled.log]]
set log [read $handle]
close $handle
set initial {}
foreach {node name} [concat $held {vocm vocm rsts rsts_low}] {
    if {![regexp -line "^held $name (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        puts stderr "linearity: the settling run gave no value of $name"
        exit 1
    }
    set settled($name) $value
    if {$node ni {vocm rsts}} { lappend initial "v($name)=$value" }
}

# The settled run must hold the start that the integrations assume: rsts high throughout, x1 shorted
# and its common mode at the clocked value. The clocked OTA1 output common mode lies 11 to 15 mV from
# vocm over the corners (loop1), so 100 mV passes the circuit's own error and refuses a start from a
# rail, as a failed operating point or a stuck common-mode loop gives.
if {$settled(rsts_low) < $vdd / 2} {
    puts stderr "linearity: rsts fell in the settling run, whose rst is held high"
    exit 1
}
set split [expr {abs($settled(x1p) - $settled(x1n))}]
if {$split > 1e-3} {
    puts stderr "linearity: x1p and x1n settled [format %.4g [expr {$split * 1e3}]] mV apart with rst held high"
    exit 1
}
set centre [expr {($settled(x1p) + $settled(x1n)) / 2 - $settled(vocm)}]
if {abs($centre) > 0.1} {
    puts stderr "linearity: the settled x1 common mode lies [format %.4g [expr {$centre * 1e3}]] mV from vocm"
    exit 1
}
puts "settled_x1_cm_mv = [format %.6g [expr {$centre * 1e3}]]"

# clock generator edges: the same fixture with rst low from 2.5 to 4.5 cycles, so rsts falls at the
# start of cycle 3 and rises at the start of cycle 5. Steps of at most 0.5 ns at reltol 1e-4 follow
# the latches without the step control, whose switched source stops such a tight run.
set saved [list v(clk)]
foreach line $lines { lappend saved v(xs.$line) }
simulate $folder edges [join [concat [list "balancedmodulator linearity: phase edges of bm_clkgen"] \
    $common $fixture [list \
    "vrst rst 0 pwl(0 $vdd [expr {2.5 * $period}] $vdd [expr {2.5 * $period + 1e-9}] 0 [expr {4.5 * $period}] 0 [expr {4.5 * $period + 1e-9}] $vdd)" \
    ".options reltol=1e-4" \
    ".tran 0.1n [expr {7 * $period}] 0 0.5n" \
    ".save [join $saved]" \
    ".control" \
    "run" \
    "wrdata [file join $folder edges.txt] [join $saved]" \
    "rusage time" \
    ".endc" \
    ".end"]] "\n"] linearity

# inputs in rising order, each sampled in a reset cycle and then integrated once
set integrate {}
set inputp [list 0 0.9]
set inputn [list 0 0.9]
set previous 0
foreach u $levels {
    set cycle [expr {$settle + 2 * [llength $integrate] + 1}]
    lappend integrate $cycle
    set change [expr {($cycle - 1.25) * $period}]
    lappend inputp $change [expr {0.9 + $previous / 2.0}] [expr {$change + 1e-9}] [expr {0.9 + $u / 2.0}]
    lappend inputn $change [expr {0.9 - $previous / 2.0}] [expr {$change + 1e-9}] [expr {0.9 - $u / 2.0}]
    set previous $u
}
figures phases [list --wave [file join $folder edges.txt] --lines [join $lines ,] --integrate [join $integrate ,] \
    --sources [file join $folder phases.spice] --release 3 --assertion 5 --vdd $vdd]

set stop [expr {([lindex $integrate end] + 1) * $period}]
simulate $folder linearity [join [concat [list "balancedmodulator linearity: first integrator steps at nine DC inputs"] $common [list \
    ".include [file join $folder phases.spice]" \
    "vsp sourcep 0 pwl([join $inputp])" \
    "vsn sourcen 0 pwl([join $inputn])" \
    "xinput sourcep sourcen inp inn bench_input" \
    "xbias vdd 0 ibias vicm vocm vbp vbpc vbnc vbn bm_bias" \
    "xint1 vdd 0 inp inn refp refn vicm vocm vbp vbpc vbnc vbn x1p x1n x2p x2n" \
    "+ [join $lines] bm_integ1" \
    "xint2 vdd 0 x1p x1n refp refn vicm vocm vbp vbpc vbnc vbn loadp loadn" \
    "+ [join $lines] bm_integ2" \
    "cloadp loadp 0 20f" \
    "cloadn loadn 0 20f" \
    ".options reltol=$reltol vntol=[expr {$reltol * 1e-3}] abstol=1e-9 chgtol=[expr {$reltol * 1e-13}]" \
    ".ic [join $initial]" \
    ".tran 2n $stop 0 10n" \
    ".save v(x1p) v(x1n)" \
    ".control" \
    "run" \
    "wrdata [file join $folder x1.txt] v(x1p) v(x1n)" \
    "rusage time" \
    ".endc" \
    ".end"]] "\n"] linearity

# the integrations start from the settled state, x1 shorted
set handle [open [file join $folder x1.txt]]
gets $handle first
close $handle
if {[llength $first] != 4 || ![string is double -strict [lindex $first 1]] || ![string is double -strict [lindex $first 3]]} {
    puts stderr "linearity: x1.txt does not start with a row of x1p and x1n"
    exit 1
}
set split [expr {abs([lindex $first 1] - [lindex $first 3])}]
if {$split > 1e-3} {
    puts stderr "linearity: the integrations start with x1p and x1n [format %.4g [expr {$split * 1e3}]] mV apart"
    exit 1
}

puts "reltol = $reltol"
figures linearity [list --wave [file join $folder x1.txt] --levels=[join $levels ,] --integrate [join $integrate ,]]
