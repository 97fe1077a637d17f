# Block runs that give the real-number model its parameters at one corner, for the command benches

source [file join [file dirname [info script]] simulate.tcl]

# A plain bench deck as a command bench's own: the signed-off header and netlist, the corner's supply,
# the project's includes from the root, and any .param line replaced as asked.
proc block_deck {root file title {replace {}}} {
    set handle [open [file join $root $file]]
    set lines [split [read $handle] "\n"]
    close $handle
    set body {}
    foreach line [lrange $lines 1 end] {
        regsub {^\.include (benches|spice)/} $line ".include $root/\\1/" line
        foreach {old new} $replace {
            if {$line eq $old} { set line $new }
        }
        lappend body $line
    }
    return [join [concat [list $title \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)"] $body] "\n"]
}

# every "name = number" line of a run's log, as a list of name value pairs in their order
proc block_figures {folder name caller} {
    set handle [open [file join $folder $name.log]]
    set log [read $handle]
    close $handle
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $log] {
        if {![string is double -strict $value]} {
            puts stderr "$caller: $name printed $key = $value"
            exit 1
        }
        lappend figures $key $value
    }
    return $figures
}

proc block_value {figures key name caller {pick first}} {
    set values {}
    foreach {found value} $figures {
        if {$found eq $key} { lappend values $value }
    }
    if {![llength $values]} {
        puts stderr "$caller: $name printed no $key"
        exit 1
    }
    switch $pick {
        first { return [lindex $values 0] }
        largest { return [tcl::mathfunc::max {*}$values] }
        smallest { return [tcl::mathfunc::min {*}$values] }
    }
}

# DC gain of an OTA alone in its phase 2 connection; OTA2 takes the OTA1 deck with its own cell. The
# deck sets the output common mode with a fixed current into the CMFB gate, not at vocm, so it lies 0.1
# to 0.2 V above VDD/2; an output in the outer quarters of the supply would be a railed stage.
proc block_ota_gain {root folder cell caller} {
    set text [block_deck $root benches/ota1_gain.sp "balancedmodulator model: DC gain of $cell"]
    if {$cell ne "bm_ota1"} {
        regsub -all {\ybm_ota1\y} $text $cell text
    }
    simulate [file join $folder $cell] gain $text $caller
    set figures [block_figures [file join $folder $cell] gain $caller]
    set common [block_value $figures output_cm_v $cell $caller]
    if {abs($common - $::env(SIGNOFF_VDD) / 2) > $::env(SIGNOFF_VDD) / 4} {
        puts stderr "$caller: $cell settled its output common mode at $common V, in the outer quarters of the supply"
        exit 1
    }
    return [block_value $figures gain_db $cell $caller]
}

# g and the zero-input drift of x1 from the resonator bench with windows of half cycles each sign
proc block_resonator {root folder release half caller} {
    set text [block_deck $root benches/resonator.sp "balancedmodulator model: resonator, $half-cycle windows" \
        [list ".param period=976.5625n release=16 half=32" ".param period=976.5625n release=$release half=$half"]]
    if {![string match "*release=$release half=$half*" $text]} {
        puts stderr "$caller: the resonator deck no longer holds the .param line that sets its windows"
        exit 1
    }
    simulate [file join $folder resonator] resonator $text $caller
    set figures [block_figures [file join $folder resonator] resonator $caller]
    set plus [block_value $figures step_plus resonator $caller]
    set minus [block_value $figures step_minus resonator $caller]
    return [list g [block_value $figures g resonator $caller] drift_v [expr {($plus + $minus) / 2}]]
}

# the largest settling residual of the two signs, as a fraction
proc block_settling {root folder caller} {
    set text [block_deck $root benches/settling.sp "balancedmodulator model: first-integrator settling"]
    simulate [file join $folder settling] settling $text $caller
    set figures [block_figures [file join $folder settling] settling $caller]
    return [expr {[block_value $figures residual_pct settling $caller largest] / 100.0}]
}

# thermal and 1/f estimates of the noise bench, input-referred
proc block_noise {root folder caller} {
    set text [block_deck $root benches/noise.sp "balancedmodulator model: stage 1 noise"]
    simulate [file join $folder noise] noise $text $caller
    set figures [block_figures [file join $folder noise] noise $caller]
    set result [list thermal_uv [block_value $figures inband_uv noise $caller]]
    lappend result flicker_uv [block_value $figures flicker_uv_1hz noise $caller]
    return $result
}

# The linearity bench in its own folder at the given tolerance: the nine steps fitted by a cubic
# (measure.linearity --fit), and its step gain.
proc block_linearity {root folder reltol caller} {
    set run [file join $folder linearity]
    file mkdir $run
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_RELTOL) $reltol
    set failed [catch {exec tclsh [file join $root benches linearity.tcl] > [file join $run linearity.out] 2>@1} message]
    array unset ::env SIGNOFF_RELTOL
    array set ::env $saved
    if {$failed} {
        puts stderr "$caller: the linearity bench failed at reltol $reltol: $message"
        exit 1
    }
    set handle [open [file join $run linearity.out]]
    set text [read $handle]
    close $handle
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $text] {
        lappend figures $key $value
    }
    set result {}
    foreach key {inl_uv step_gain injection_p2 injection_p3} {
        lappend result $key [block_value $figures $key linearity $caller]
    }
    return $result
}

# The first-integrator offset from the offset bench's deck at the nominal point, in FS
proc block_offset {root folder caller} {
    set text [block_deck $root benches/offset.sp "balancedmodulator model: first-integrator offset"]
    simulate [file join $folder offset] offset $text $caller
    set figures [block_figures [file join $folder offset] offset $caller]
    return [expr {[block_value $figures input_mv offset $caller] / 1000.0}]
}

# The model's parameters at this corner and their file. The model bench takes the set that moves the
# SNDR within a few CPU-minutes (lean): the OTA gains, g from the resonator with 16-cycle windows, and
# the noise estimates. The agreement runs take the OTA gains alone (mean): between g = 0 and 0.0008 a
# 256-cycle mean of the model moves by at most 2/256, and the resonator run would double their CPU. The full set adds the settling
# error, the injection nonlinearity from the linearity deck at reltol 1e-5 and the offset; make sndr
# runs it, and the design notes compare the two.
proc model_parameters {root folder caller set} {
    if {$set ni {lean mean full}} {
        puts stderr "$caller: no parameter set '$set'"
        exit 1
    }
    set parameters [list \
        ota1_gain_db [block_ota_gain $root $folder bm_ota1 $caller] \
        ota2_gain_db [block_ota_gain $root $folder bm_ota2 $caller]]
    set figures {}
    if {$set eq "mean"} {
        # g at its drawn value, 1.05 Cr/Ci1 with Cr 4.38 fF and Ci1 10.5 pF
        set ideal {g 0.000438 thermal_uv 0 flicker_uv 0 settling_error 0 injection_p2 0 injection_p3 0 offset_fs 0}
        lappend parameters {*}$ideal
        lappend figures model_ideal [join [dict keys $ideal] ,]
    } else {
        lappend parameters g [dict get [block_resonator $root $folder 16 16 $caller] g]
        lappend parameters {*}[block_noise $root $folder $caller]
    }
    if {$set eq "full"} {
        set linearity [block_linearity $root $folder 1e-5 $caller]
        lappend parameters settling_error [block_settling $root $folder $caller] \
            injection_p2 [dict get $linearity injection_p2] injection_p3 [dict get $linearity injection_p3] \
            offset_fs [block_offset $root $folder $caller]
        lappend figures linearity_inl_uv [dict get $linearity inl_uv]
    } elseif {$set eq "lean"} {
        set ideal {settling_error 0 injection_p2 0 injection_p3 0 offset_fs 0}
        lappend parameters {*}$ideal
        lappend figures model_ideal [join [dict keys $ideal] ,]
    }
    lappend parameters seed 1

    set params [file join $folder params.txt]
    set handle [open $params w]
    puts $handle "# model parameters at $::env(SIGNOFF_CORNER) ($set set), from the block runs of benches/blocks.tcl"
    foreach {name value} $parameters {
        puts $handle "$name = $value"
    }
    close $handle
    return [list $params $parameters $figures]
}
