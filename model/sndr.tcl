#!/usr/bin/env tclsh
# The model's SNDR record: tclsh model/sndr.tcl FOLDER RECORD CORNER PARAMS CORNER PARAMS

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]

if {[llength $argv] != 6} {
    model_fail "usage: tclsh model/sndr.tcl FOLDER RECORD TT_CORNER TT_PARAMS WORST_CORNER WORST_PARAMS"
}
lassign $argv folder record typical typical_params worst worst_params
if {![string is integer -strict $record] || $record < 1024 || $record & ($record - 1)} {
    model_fail "the record of $record points is not a power of two of at least 1024"
}
foreach params [list $typical_params $worst_params] {
    if {![file readable $params]} {
        model_fail "$params is missing"
    }
}
file mkdir $folder
model_compile $folder

proc heading {text} {
    puts ""
    puts "## $text"
}

# The sine of the transistor tone bench (0.5 FS, 2 kHz, phase 0 at the release after 8 cycles of
# reset, 640 cycles) in both simulators, then its figures through measure.tone.
set tone {stimulus sine amplitude 0.5 frequency 2e3 record 640 reset 8 start 0}
set icarus [file join $folder tone_icarus.txt]
set verilator [file join $folder tone_verilator.txt]
model_run $folder $typical_params $icarus -icarus {*}$tone
model_run $folder $typical_params $verilator {*}$tone
set differ 0
set first [split [string trim [exec grep -v "^#" $icarus]] "\n"]
set second [split [string trim [exec grep -v "^#" $verilator]] "\n"]
foreach a $first b $second {
    if {$a ne $b} {
        incr differ
    }
}
heading "$typical: the tone bench's sine (0.5 FS, 2 kHz, 640 cycles from reset)"
puts "icarus_verilator_differing_bits = $differ"
puts [model_measure -m measure.tone --bits $verilator --sine-start 0 --cycles 640 --frequency 2e3 --amplitude 0.5]
if {$differ} {
    model_fail "Icarus and Verilator differ in $differ of the tone's bits"
}

heading "$typical: noise-free zero input from reset, 65536 cycles"
puts [model_zero_input $folder $typical_params 65536]

# sweeps at both corners, with the curves for the plot
set curves [open [file join $folder curves.csv] w]
puts $curves "curve,amplitude_dbfs,sndr_db"
proc sweep {corner params option label} {
    global folder record curves model_sweep
    set lines [model_sndr $folder $params $record {*}$option -run ${corner}_[string map {" " _ / ""} $label]]
    heading "$corner, $label"
    puts $lines
    foreach dbfs $model_sweep {
        set tag m[string map {- "" . p} $dbfs]
        set suffix [dict get {{} "" -thermal _thermal -noise-free _noise_free} $option]
        puts $curves "$corner $label,$dbfs,[model_figure $lines sndr_$tag${suffix}_db]"
    }
    return $lines
}

set full [sweep $typical $typical_params {} "white and 1/f noise"]
set thermal [sweep $typical $typical_params -thermal "white noise only"]
set quiet [sweep $typical $typical_params -noise-free "no noise"]
sweep $worst $worst_params {} "white and 1/f noise"
sweep $worst $worst_params -thermal "white noise only"
close $curves

# in-band noise at -6 dBFS from the three figures at tt, in quadrature
set signal [expr {10 ** (-6 / 20.0) / sqrt(2)}]
set quantisation [expr {$signal / 10 ** ([model_figure $quiet sndr_m6_noise_free_db] / 20.0) * 1e6}]
set white [expr {$signal / 10 ** ([model_figure $thermal sndr_m6_thermal_db] / 20.0) * 1e6}]
set total [expr {$signal / 10 ** ([model_figure $full sndr_m6_db] / 20.0) * 1e6}]
heading "$typical: in-band noise and distortion at -6 dBFS in uVrms, from the three sweeps"
puts [format "noise_free_uv = %.3g" $quantisation]
puts [format "white_uv = %.3g" [expr {sqrt(max(0.0, $white ** 2 - $quantisation ** 2))}]]
puts [format "flicker_uv = %.3g" [expr {sqrt(max(0.0, $total ** 2 - $white ** 2))}]]
puts [format "total_uv = %.3g" $total]

heading "$typical: resonator sweep, white and 1/f noise"
puts [format "%-8s %-13s %-20s %s" g sndr_peak_db peak_amplitude_dbfs sndr_2khz_db]
foreach g {0.0002 0.0003 0.0004 0.0005 0.0006 0.0007 0.0008} {
    set lines [model_sndr $folder $typical_params $record -set [list g $g] -run ${typical}_g_$g]
    puts [format "%-8s %-13s %-20s %s" $g [model_figure $lines sndr_peak_db] \
        [model_figure $lines peak_amplitude_dbfs] [model_figure $lines sndr_2khz_db]]
}

# the spectrum of the peak at tt
set peak [model_figure $full peak_amplitude_dbfs]
set spectrum [file join $folder ${typical}_white_and_1f_noise m[string map {- "" . p} $peak].txt]
model_measure [file join $root doc sndr_plot.py] --curves [file join $folder curves.csv] \
    --bits $spectrum --record $record --skip $model_settle --label "$typical, $peak dBFS" \
    --source "make sndr: $typical from $typical_params, $worst from $worst_params" \
    --amplitude-plot [file join $root doc sndr_amplitude.png] --spectrum-plot [file join $root doc model_spectrum.png]
