#!/usr/bin/env tclsh
# Stock OpenROAD flow of the sinc3 decimator on sky130hd, then its slack and route violations

set root [pwd]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder [file normalize $::env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build decim_flow]
}
if {![info exists ::env(FLOW_HOME)]} {
    set ::env(FLOW_HOME) /opt/orfs/flow
}
set config [file join $root flow config.mk]
set work [file join $folder orfs]
set log [file join $folder flow.log]

proc fail {message} {
    puts stderr "decim_flow: $message"
    exit 1
}

foreach file [list $config [file join $::env(FLOW_HOME) Makefile]] {
    if {![file readable $file]} {
        fail "$file is missing"
    }
}

# Reports of an earlier run must never be read, so the work folder starts empty. Yosys's ABC can
# hang under a long TMPDIR.
file delete -force $work
file mkdir $work
set ::env(TMPDIR) /tmp

if {[catch {exec make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$work \
        NUM_CORES=2 finish > $log 2>@1} message]} {
    fail "the flow stopped ($message), see $log"
}

set design sky130hd/bm_sinc3/base
if {[catch {exec python3 -m measure.orfs --reports [file join $work reports $design] \
        --logs [file join $work logs $design]} figures]} {
    fail $figures
}
puts $figures
