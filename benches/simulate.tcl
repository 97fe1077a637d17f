# ngspice runs of the command benches: one deck in its own folder, one thread, its log checked

proc simulate {folder name text {caller bench}} {
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle
    set handle [open [file join $folder $name.sp] w]
    puts $handle $text
    close $handle

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$failed} {
        puts stderr "$caller: ngspice failed in $name: $message"
        exit 1
    }
    set handle [open [file join $folder $name.log]]
    set log [read $handle]
    close $handle
    # A failed operating point goes on as a transient one and can leave the latches anywhere.
    if {[regexp -line {^(Error|ERROR)\y.*|simulation\(s\) aborted|Timestep too small|Transient op started} $log problem]} {
        puts stderr "$caller: ngspice in $name: $problem"
        exit 1
    }
}
