# Real-number model: compile, run, and the SNDR sweep over amplitude

set model_root [file dirname [file dirname [file normalize [info script]]]]

# Icarus takes about 22 s for 2^16 cycles with the noise sources, so the sweeps run in Verilator
# (0.15 s). The Icarus build stays beside it to check that both give the same bits.
set model_sources [list [file join $model_root model bm_modulator_tb.sv] [file join $model_root model bm_modulator.sv]]
set model_sweep {-60 -40 -20 -12 -8 -6 -4 -3 -2 -1}
set model_settle 512
set model_clock 1.024e6

proc model_fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc model_exec {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        model_fail "[lindex $args 0] failed ($message), see $log"
    }
}

# model_compile FOLDER ?-icarus?: both builds, or with -icarus the Icarus build alone for short runs
proc model_compile {folder {only ""}} {
    global model_sources
    if {$only ni {"" -icarus}} {
        model_fail "model_compile has no option $only"
    }
    set tools [expr {$only eq "-icarus" ? {iverilog vvp} : {iverilog vvp verilator}}]
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            model_fail "$tool is not on PATH"
        }
    }
    foreach file $model_sources {
        if {![file readable $file]} {
            model_fail "$file is missing"
        }
    }
    file mkdir $folder
    model_exec [file join $folder icarus_compile.log] iverilog -g2012 -o [file join $folder model.vvp] {*}$model_sources
    if {$only eq "-icarus"} {
        return
    }
    set build [file join $folder verilator]
    file delete -force $build
    model_exec [file join $folder verilator_compile.log] \
        verilator --binary --timing -j 2 --Mdir $build -o model {*}$model_sources
}

# Bits that a bit file holds, after its comment lines
proc model_count_bits {path} {
    if {[catch {open $path} handle]} {
        model_fail "can't read $path"
    }
    set count 0
    while {[gets $handle line] >= 0} {
        if {[string index $line 0] ne "#"} {
            incr count
        }
    }
    close $handle
    return $count
}

# model_run FOLDER PARAMS BITS ?-icarus? name value ...: each name and value goes to the testbench
# as +name=value (stimulus, amplitude, bin or frequency, record, reset, settle, start).
proc model_run {folder params bits args} {
    set simulator verilator
    if {[lindex $args 0] eq "-icarus"} {
        set simulator icarus
        set args [lrange $args 1 end]
    }
    if {[llength $args] % 2} {
        model_fail "model_run takes names and values in pairs, not '$args'"
    }
    set plusargs [list +params=$params +bits=$bits]
    set expected 0
    foreach {name value} $args {
        lappend plusargs +$name=$value
        if {$name in {record settle}} {
            incr expected $value
        }
    }
    if {$simulator eq "icarus"} {
        if {[auto_execok vvp] eq ""} {
            model_fail "vvp is not on PATH"
        }
        set command [list vvp -n [file join $folder model.vvp]]
    } else {
        set command [list [file join $folder verilator model]]
    }
    if {![file exists [lindex $command end]]} {
        model_fail "no $simulator build in $folder; model_compile makes it"
    }
    file delete -force $bits
    model_exec $bits.log {*}$command {*}$plusargs
    set count [model_count_bits $bits]
    if {$count < $expected || $count == 0} {
        model_fail "$bits holds $count bits, not $expected; see $bits.log"
    }
}

# A copy of a parameter file with some values replaced, each name on exactly one line.
proc model_params_with {source target overrides} {
    if {[catch {open $source} handle]} {
        model_fail "can't read $source"
    }
    set lines [split [read $handle] "\n"]
    close $handle
    foreach {name value} $overrides {
        set found 0
        set changed {}
        foreach line $lines {
            if {[regexp "^\\s*$name\\s*=" $line]} {
                set line "$name = $value"
                incr found
            }
            lappend changed $line
        }
        if {$found != 1} {
            model_fail "$source gives $name on $found lines, not one"
        }
        set lines $changed
    }
    set handle [open $target w]
    puts -nonewline $handle [join $lines "\n"]
    close $handle
}

proc model_prime {number} {
    if {$number < 2} {
        return 0
    }
    for {set divisor 2} {$divisor * $divisor <= $number} {incr divisor} {
        if {$number % $divisor == 0} {
            return 0
        }
    }
    return 1
}

# the prime bin of a record nearest to a frequency, the higher one on a tie
proc model_prime_bin {record frequency} {
    global model_clock
    set target [expr {$frequency * $record / $model_clock}]
    set low [expr {int(floor($target))}]
    set high [expr {$low + 1}]
    while {![model_prime $low]} {
        incr low -1
    }
    while {![model_prime $high]} {
        incr high
    }
    return [expr {$target - $low < $high - $target ? $low : $high}]
}

proc model_measure {args} {
    global model_root
    set saved [expr {[info exists ::env(PYTHONPATH)] ? $::env(PYTHONPATH) : ""}]
    set ::env(PYTHONPATH) [string trimright "$model_root:$saved" ":"]
    set failed [catch {exec python3 {*}$args 2>@1} output]
    set ::env(PYTHONPATH) $saved
    if {$failed} {
        model_fail "python3 $args failed: $output"
    }
    return $output
}

proc model_figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        model_fail "no '$name = VALUE' in: $text"
    }
    return $value
}

# model_sndr FOLDER PARAMS RECORD ?-thermal | -noise-free? ?-set {name value ...}? ?-run NAME?
#
# The sine sweep near 250 Hz over the amplitudes of model_sweep, then the tone near 2 kHz at the
# amplitude of the peak, each with model_settle cycles before its record. -thermal runs without the
# 1/f term and -noise-free without any noise; the printed names carry _thermal or _noise_free.
# -set replaces parameter values for the whole sweep. The bit files go into FOLDER/NAME, by default
# a name made of the option and the values set. Returns the lines that measure.sndr printed.
proc model_sndr {folder params record args} {
    global model_sweep model_settle
    set suffix ""
    set overrides {}
    set name ""
    while {[llength $args]} {
        set args [lassign $args option]
        switch -- $option {
            -thermal {
                set suffix _thermal
                lappend overrides flicker_uv 0
            }
            -noise-free {
                set suffix _noise_free
                lappend overrides thermal_uv 0 flicker_uv 0
            }
            -set {
                set args [lassign $args pairs]
                lappend overrides {*}$pairs
            }
            -run {
                set args [lassign $args name]
            }
            default {
                model_fail "model_sndr has no option $option"
            }
        }
    }
    if {$name eq ""} {
        set name [join [concat sndr$suffix $overrides] _]
    }
    set run [file join $folder $name]
    file mkdir $run
    if {[llength $overrides]} {
        model_params_with $params [file join $run params.txt] $overrides
        set params [file join $run params.txt]
    }

    set low [model_prime_bin $record 250]
    set tones {}
    foreach dbfs $model_sweep {
        set tag m[string map {- "" . p} $dbfs]
        set bits [file join $run $tag.txt]
        model_run $folder $params $bits stimulus sine amplitude [expr {10 ** ($dbfs / 20.0)}] bin $low \
            record $record settle $model_settle
        lappend tones --tone $tag $dbfs $bits
    }
    set sweep [model_measure -m measure.sndr {*}$tones --bin $low --record $record --skip $model_settle \
        --suffix $suffix --peak]

    set peak [model_figure $sweep "peak${suffix}_amplitude_dbfs"]
    set high [model_prime_bin $record 2000]
    set bits [file join $run 2khz.txt]
    model_run $folder $params $bits stimulus sine amplitude [expr {10 ** ($peak / 20.0)}] bin $high \
        record $record settle $model_settle
    set tone [model_measure -m measure.sndr --tone 2khz $peak $bits --bin $high --record $record \
        --skip $model_settle --suffix $suffix]
    return "$sweep\n$tone"
}

# Noise-free zero input from reset, as in the plan's review case on v at x2 = 0: the bitstream must
# toggle, must not stick at the end, and its mean over the first 256 cycles must lie within 2/256 of 0.
proc model_zero_input {folder params cycles} {
    set run [file join $folder zero_input]
    file mkdir $run
    set quiet [file join $run params.txt]
    model_params_with $params $quiet {thermal_uv 0 flicker_uv 0 offset_fs 0}
    set bits [file join $run bits.txt]
    model_run $folder $quiet $bits stimulus dc amplitude 0 record $cycles reset 8
    set handle [open $bits]
    set values {}
    while {[gets $handle line] >= 0} {
        if {[string index $line 0] ne "#"} {
            lappend values $line
        }
    }
    close $handle
    set changes 0
    for {set k 1} {$k < [llength $values]} {incr k} {
        if {[lindex $values $k] != [lindex $values $k-1]} {
            incr changes
        }
    }
    set first [lrange $values 0 255]
    set mean [expr {(2.0 * [tcl::mathop::+ {*}$first] - [llength $first]) / [llength $first]}]
    set last [lsort -unique [lrange $values end-255 end]]
    set lines [list "zero_input_changes = $changes" "zero_input_mean_256 = $mean"]
    if {$changes == 0} {
        model_fail "the noise-free model at zero input never toggles over $cycles cycles"
    }
    if {[llength $last] < 2} {
        model_fail "the noise-free model at zero input is stuck at $last over its last 256 cycles"
    }
    if {abs($mean) > 2.0 / 256} {
        model_fail "the noise-free model at zero input has a mean of $mean over its first 256 cycles"
    }
    return [join $lines "\n"]
}
