#!/usr/bin/env tclsh
# Sinc3 decimator testbench in Icarus (with the reset test) and in Verilator, on a recorded transistor
# bitstream and on the real-number model's

set root [pwd]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder [file normalize $::env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build decim_bench]
}
set sources [list [file join $root benches bm_sinc3_tb.sv] [file join $root rtl bm_sinc3.sv]]
set bits [file join $root tests cases modulator_bits.txt]
set params [file join $root tests cases model_params.txt]
source [file join $root model model.tcl]

proc fail {message} {
    puts stderr "decim_bench: $message"
    exit 1
}

foreach tool {iverilog vvp verilator} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach file [concat $sources [list $bits $params]] {
    if {![file readable $file]} {
        fail "$file is missing"
    }
}
file mkdir $folder

# Runs a command with its output in a log, and returns that output. A command that fails, or a
# simulation that stops before the end of the testbench, fails the bench.
proc run {name args} {
    global folder
    set log [file join $folder $name.log]
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        fail "$name failed ($message), see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

proc figure {name text key} {
    if {![regexp -line "^$key = (\\d+)\$" $text -> value]} {
        fail "$name printed no '$key = N'"
    }
    return $value
}

proc results {name text} {
    if {![regexp -line {^bench finished$} $text]} {
        fail "$name stopped before the end of the testbench"
    }
    return [list [figure $name $text failures] [figure $name $text unknown_outputs] [figure $name $text words]]
}

# The model's bitstream: 0.5 FS at 2 kHz from reset, 1024 cycles, with the parameter case file
set model [file join $folder model]
model_compile $model -icarus
set model_bits [file join $model bits.txt]
model_run $model $params $model_bits -icarus stimulus sine amplitude 0.5 frequency 2e3 record 1024 reset 8 start 0

# Icarus keeps x and z, so its run is the reset test too
set program [file join $folder icarus.vvp]
run icarus_compile iverilog -g2012 -o $program {*}$sources
lassign [results icarus [run icarus vvp -n $program +bits=$bits]] icarus_failures unknown icarus_words
lassign [results icarus_model [run icarus_model vvp -n $program +bits=$model_bits]] failures unknown_model words
incr icarus_failures $failures
incr unknown $unknown_model
incr icarus_words $words

# --binary --timing builds the testbench's own clock; two compile jobs
set build [file join $folder verilator]
file delete -force $build
run verilator_compile verilator --binary --timing -j 2 --Mdir $build -o bench {*}$sources
lassign [results verilator [run verilator [file join $build bench] +bits=$bits]] verilator_failures - verilator_words
lassign [results verilator_model [run verilator_model [file join $build bench] +bits=$model_bits]] failures - words
incr verilator_failures $failures
incr verilator_words $words

if {$icarus_words != $verilator_words} {
    fail "Icarus checked $icarus_words words and Verilator $verilator_words"
}
if {$icarus_words == 0} {
    fail "no word was checked"
}

puts "words_icarus = $icarus_words"
puts "words_verilator = $verilator_words"
puts "failures_icarus = $icarus_failures"
puts "failures_verilator = $verilator_failures"
puts "failures = [expr {$icarus_failures + $verilator_failures}]"
puts "unknown_outputs = $unknown"
