#!/usr/bin/env tclsh
# 0.5 FS sine at 2 kHz through the whole transistor modulator, then the real-number model on the same
# stimulus, and the gap between their residuals

set root [pwd]
source [file join $root benches blocks.tcl]
set folder [file normalize $::env(SIGNOFF_DIR)]

proc measured {text caller} {
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            puts stderr "tone: $caller printed $key = $value"
            exit 1
        }
        dict set figures $key $value
    }
    return $figures
}

# The model's block runs share nothing with the transistor run, so they go alongside it in a second
# process; the sine itself is the longest run of the sign-off.
set model [file join $folder model]
file mkdir $model
set saved $::env(SIGNOFF_DIR)
set ::env(SIGNOFF_DIR) $model
set pipe [open |[list tclsh [file join $root benches model.tcl] tone 2>@1] r]
set ::env(SIGNOFF_DIR) $saved

simulate [file join $folder sine] tone [block_deck $root benches/tone.sp \
    "balancedmodulator tone: 0.5 FS sine at 2 kHz through the whole modulator, 640 cycles after reset"] tone
cd $root
if {[catch {exec python3 -m measure.tone --wave [file join $folder sine dout.txt] --sine-start 7.8125e-6 \
        --cycles 640 --frequency 2e3 --amplitude 0.5} output]} {
    puts stderr "tone: $output"
    exit 1
}
puts $output
set transistor [measured $output measure.tone]

set text [read $pipe]
if {[catch {close $pipe} message]} {
    puts stderr "tone: the model run failed: $message\n$text"
    exit 1
}
set handle [open [file join $model model.out] w]
puts -nonewline $handle $text
close $handle
set figures [measured $text model]
foreach key {residual_mv residual_late_mv offset_mv hd2_mv hd3_mv amplitude_fs} {
    if {![dict exists $figures $key]} {
        puts stderr "tone: the model printed no $key"
        exit 1
    }
    puts "model_$key = [dict get $figures $key]"
}
puts "residual_gap_mv = [expr {abs([dict get $transistor residual_mv] - [dict get $figures residual_mv])}]"
