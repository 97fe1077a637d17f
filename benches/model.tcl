#!/usr/bin/env tclsh
# Real-number model at one corner, with its parameters from short runs of the transistor blocks: the
# SNDR sweep, or with the argument tone the tone bench's stimulus. --at full=1 takes the full set.

set root [pwd]
source [file join $root benches blocks.tcl]
source [file join $root model model.tcl]
set folder [file normalize $::env(SIGNOFF_DIR)]

set set lean
foreach name {SIGNOFF_FULL SIGNOFF_full} {
    if {[info exists ::env($name)] && $::env($name) == 1} { set set full }
}
lassign [model_parameters $root $folder model $set] params parameters figures
foreach {name value} $parameters {
    puts "$name = $value"
}
foreach {name value} $figures {
    if {$name eq "model_ideal"} {
        puts "parameters left at their ideal values: $value"
    } else {
        puts "$name = $value"
    }
}
if {$argv eq "tone"} {
    model_compile $folder -icarus
    # 8 reset cycles, then 640 cycles of 0.5 FS at 2 kHz with the sine at phase 0 at the release
    set bits [file join $folder tone_bits.txt]
    model_run $folder $params $bits -icarus stimulus sine amplitude 0.5 frequency 2e3 record 640 reset 8 start 0
    if {[catch {exec python3 -m measure.tone --bits $bits --sine-start 0 --cycles 640 --frequency 2e3 --amplitude 0.5} output]} {
        puts stderr "model: $output"
        exit 1
    }
    puts $output
} elseif {$argv eq ""} {
    model_compile $folder
    # the row's figure with the 1/f term, and the thermal one without it
    puts [model_sndr $folder $params 65536]
    puts [model_sndr $folder $params 65536 -thermal]
} else {
    puts stderr "model: unknown argument '$argv'"
    exit 1
}
