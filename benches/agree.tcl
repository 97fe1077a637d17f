#!/usr/bin/env tclsh
# Whole modulator from reset at the DC input in $SIGNOFF_DC, 256 cycles, through the signed-off netlist

set root [pwd]
source [file join $root benches blocks.tcl]
source [file join $root model model.tcl]
set folder $::env(SIGNOFF_DIR)
set period 976.5625e-9
set reset_cycles 8
set cycles 256

# The solver setting of benches/solver.spice with device bypass, as in the sine bench. The circuit
# starts from its operating point, so eight cycles of reset clear the loop.
proc deck {u} {
    global root period reset_cycles cycles
    set half [expr {$u / 2.0}]
    set release [expr {($reset_cycles - 0.5) * $period}]
    set stop [expr {($reset_cycles + $cycles + 2) * $period}]
    return [join [list \
        "balancedmodulator agreement run at $u FS" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include $root/spice/bm_integ1.spice" \
        ".include $root/spice/bm_integ2.spice" \
        ".include $root/spice/bm_modulator.spice" \
        ".include $root/benches/sources.spice" \
        ".include $root/benches/solver.spice" \
        "vdd vdd 0 $::env(SIGNOFF_VDD)" \
        "vsp sourcep 0 [expr {0.9 + $half}]" \
        "vsn sourcen 0 [expr {0.9 - $half}]" \
        "xinput sourcep sourcen inp inn bench_input" \
        "xref refp refn bench_reference" \
        "xibias vdd ibias bench_ibias" \
        "xclock clk bench_clock high=$::env(SIGNOFF_VDD)" \
        "vrst rst 0 pwl(0 $::env(SIGNOFF_VDD) $release $::env(SIGNOFF_VDD) [expr {$release + 1e-9}] 0)" \
        "xdut vdd 0 inp inn refp refn clk rst ibias dout bm_modulator" \
        "cdout dout 0 20f" \
        "xstep clk xdut.latch latch_step" \
        ".options bypass=1" \
        ".tran 5n $stop 0 20n" \
        ".save v(dout) v(xdut.rsts) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sum2p) v(xdut.xint2.sum2n) v(xdut.latch) v(xdut.x2p) v(xdut.x2n)" \
        ".control" \
        "run" \
        "wrdata dout.txt v(dout) v(xdut.rsts) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sum2p) v(xdut.xint2.sum2n) v(xdut.latch) v(xdut.x2p) v(xdut.x2n)" \
        "rusage time traniter" \
        ".endc" \
        ".end"] "\n"]
}

# mean of a model bit file, 1 for +1 and 0 for -1, over its first count bits
proc model_mean {file count caller} {
    set handle [open $file]
    set bits {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {$line ni {0 1}} {
            puts stderr "$caller: $file holds '$line', not a bit"
            exit 1
        }
        lappend bits $line
    }
    close $handle
    if {[llength $bits] < $count} {
        puts stderr "$caller: $file holds [llength $bits] bits, not $count"
        exit 1
    }
    set sum 0
    foreach bit [lrange $bits 0 [expr {$count - 1}]] {
        incr sum [expr {2 * $bit - 1}]
    }
    return [expr {double($sum) / $count}]
}

if {![info exists ::env(SIGNOFF_DC)] || ![string is double -strict $::env(SIGNOFF_DC)]} {
    puts stderr "agree: SIGNOFF_DC must hold one DC input in FS"
    exit 1
}
set u $::env(SIGNOFF_DC)
set run [file join $folder "dc_$u"]
simulate $run deck [deck $u] agree

puts "input_fs = $u"
if {[catch {exec python3 -m measure.dc --wave [file join $run dout.txt] --input $u} output]} {
    puts stderr "agree: $output"
    exit 1
}
puts $output
if {![regexp -line {^mean_fs = (\S+)$} $output -> transistor_mean]} {
    puts stderr "agree: measure.dc printed no mean_fs"
    exit 1
}

# The model from reset at the same input, with the parameters that move a 256-cycle mean taken at
# this corner by the mean set of benches/blocks.tcl: the OTA gains.
set model [file join $folder model]
file mkdir $model
lassign [model_parameters $root $model agree mean] params parameters figures
foreach {name value} $parameters {
    puts "model_$name = $value"
}
puts "model parameters left at their ideal values: [dict get $figures model_ideal]"

model_compile $model -icarus
set bits [file join $model bits.txt]
model_run $model $params $bits -icarus stimulus dc amplitude $u record $cycles reset $reset_cycles
set model_mean [model_mean $bits $cycles agree]
puts "model_mean_fs = $model_mean"
puts "mean_gap = [expr {abs($model_mean - $transistor_mean)}]"
