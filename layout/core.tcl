# First integrator core: bm_ota1 and bm_sc1 from the sky130 device generators

# Device sizes
# instance, model, total W, L, fingers (um). The OTA1 pair is drawn as single-finger units, so its
# finger count is the number of units of each device.
set ota1_sizes {
    XMT   pfet_01v8 80  2    4
    XM1   pfet_01v8 150 2    8
    XM2   pfet_01v8 150 2    8
    XMS1  nfet_01v8 90  4    6
    XMS2  nfet_01v8 90  4    6
    XMS3  nfet_01v8 30  4    2
    XMS4  nfet_01v8 30  4    2
    XMC1  nfet_01v8 30  1    2
    XMC2  nfet_01v8 30  1    2
    XMC3  pfet_01v8 45  1    3
    XMC4  pfet_01v8 45  1    3
    XMP1  pfet_01v8 80  4    4
    XMP2  pfet_01v8 80  4    4
    XMRP  pfet_01v8 16  4    1
    XMRPN nfet_01v8 8   2    1
    XMRN  nfet_01v8 24  4    2
    XMRNT pfet_01v8 8   2    1
    XMRNP pfet_01v8 16  4    1
    XS1N  nfet_01v8 1   0.15 1
    XS1P  pfet_01v8 1   0.15 1
    XS2N  nfet_01v8 1   0.15 1
    XS2P  pfet_01v8 1   0.15 1
    XS3N  nfet_01v8 1   0.15 1
    XS3P  pfet_01v8 1   0.15 1
    XS4N  nfet_01v8 1   0.15 1
    XS4P  pfet_01v8 1   0.15 1
    XS5N  nfet_01v8 1   0.15 1
    XS5P  pfet_01v8 1   0.15 1
    XS6N  nfet_01v8 1   0.15 1
    XS6P  pfet_01v8 1   0.15 1
    XS7N  nfet_01v8 1   0.15 1
    XS7P  pfet_01v8 1   0.15 1
    XS8N  nfet_01v8 1   0.15 1
    XS8P  pfet_01v8 1   0.15 1
}

# MIM capacitors: instance, W, L (um)
set ota1_caps {
    XCC1 8.5 8.5
    XCC2 8.5 8.5
    XCF1 6   6
    XCF2 6   6
}

set sc1_sizes {
    XMINPN  nfet_01v8_lvt 2   0.15 1
    XMINPP  pfet_01v8_lvt 4   0.35 1
    XDINPNA nfet_01v8_lvt 1   0.15 1
    XDINPNB nfet_01v8_lvt 1   0.15 1
    XDINPPA pfet_01v8_lvt 2   0.35 1
    XDINPPB pfet_01v8_lvt 2   0.35 1
    XMDPPN  nfet_01v8_lvt 4   0.15 1
    XMDPPP  pfet_01v8_lvt 8   0.35 1
    XMDNPN  nfet_01v8_lvt 1   0.3  1
    XMDNPP  pfet_01v8_lvt 1   0.7  1
    XMTVPN  nfet_01v8_lvt 1   0.15 1
    XMTVPP  pfet_01v8_lvt 1   0.35 1
    XDTVPNA nfet_01v8_lvt 0.5 0.15 1
    XDTVPNB nfet_01v8_lvt 0.5 0.15 1
    XDTVPPA pfet_01v8_lvt 0.5 0.35 1
    XDTVPPB pfet_01v8_lvt 0.5 0.35 1
    XMTSPN  nfet_01v8_lvt 8   0.15 1
    XMTSPP  pfet_01v8_lvt 8   0.35 1
    XDTSPNA nfet_01v8_lvt 4   0.15 1
    XDTSPNB nfet_01v8_lvt 4   0.15 1
    XDTSPPA pfet_01v8_lvt 4   0.35 1
    XDTSPPB pfet_01v8_lvt 4   0.35 1
    XMRSPN  nfet_01v8_lvt 2   0.15 1
    XMRSPP  pfet_01v8_lvt 4   0.35 1
    XDRSPNA nfet_01v8_lvt 1   0.15 1
    XDRSPNB nfet_01v8_lvt 1   0.15 1
    XDRSPPA pfet_01v8_lvt 2   0.35 1
    XDRSPPB pfet_01v8_lvt 2   0.35 1
    XMINNN  nfet_01v8_lvt 2   0.15 1
    XMINNP  pfet_01v8_lvt 4   0.35 1
    XDINNNA nfet_01v8_lvt 1   0.15 1
    XDINNNB nfet_01v8_lvt 1   0.15 1
    XDINNPA pfet_01v8_lvt 2   0.35 1
    XDINNPB pfet_01v8_lvt 2   0.35 1
    XMDPNN  nfet_01v8_lvt 1   0.3  1
    XMDPNP  pfet_01v8_lvt 1   0.7  1
    XMDNNN  nfet_01v8_lvt 4   0.15 1
    XMDNNP  pfet_01v8_lvt 8   0.35 1
    XMTVNN  nfet_01v8_lvt 1   0.15 1
    XMTVNP  pfet_01v8_lvt 1   0.35 1
    XDTVNNA nfet_01v8_lvt 0.5 0.15 1
    XDTVNNB nfet_01v8_lvt 0.5 0.15 1
    XDTVNPA pfet_01v8_lvt 0.5 0.35 1
    XDTVNPB pfet_01v8_lvt 0.5 0.35 1
    XMTSNN  nfet_01v8_lvt 8   0.15 1
    XMTSNP  pfet_01v8_lvt 8   0.35 1
    XDTSNNA nfet_01v8_lvt 4   0.15 1
    XDTSNNB nfet_01v8_lvt 4   0.15 1
    XDTSNPA pfet_01v8_lvt 4   0.35 1
    XDTSNPB pfet_01v8_lvt 4   0.35 1
    XMRSNN  nfet_01v8_lvt 2   0.15 1
    XMRSNP  pfet_01v8_lvt 4   0.35 1
    XDRSNNA nfet_01v8_lvt 1   0.15 1
    XDRSNNB nfet_01v8_lvt 1   0.15 1
    XDRSNPA pfet_01v8_lvt 2   0.35 1
    XDRSNPB pfet_01v8_lvt 2   0.35 1
    XMRSHN  nfet_01v8_lvt 2   0.15 1
    XMRSHP  pfet_01v8_lvt 4   0.35 1
    XDRSHNA nfet_01v8_lvt 1   0.15 1
    XDRSHNB nfet_01v8_lvt 1   0.15 1
    XDRSHPA pfet_01v8_lvt 2   0.35 1
    XDRSHPB pfet_01v8_lvt 2   0.35 1
    XMRSUM  nfet_01v8_lvt 1   0.15 1
    XMRCMP  nfet_01v8_lvt 1   0.15 1
    XMRCMN  nfet_01v8_lvt 1   0.15 1
    XMRXN   nfet_01v8_lvt 2   0.15 1
    XMRXP   pfet_01v8_lvt 4   0.35 1
}

# resonator capacitors: instance, W, L (um)
set sc1_caps {
    XCRP 1.33 1.33
    XCRN 1.33 1.33
}

# Cs1 and Ci1 unit (um)
set sc1_unit 27.24

# Geometry of the generated devices
# Offsets below follow the rule set of the kit generator, so a pin lands on its contact.
set pitch_track 1.0
set track_width 0.4
set strap_width 0.28
set group_gap 2.0

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format "%.3fum" [grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred_box {x y size} {
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

# via1 whose metal 1 grows along the given direction, so that it clears its neighbours
proc via1_at {x y m1_direction} {
    centred_box $x $y 0.26
    paint via1
    if {$m1_direction eq "horizontal"} {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2_at {x y} {
    centred_box $x $y 0.28
    sky130::via2_draw
}

proc via3_at {x y} {
    centred_box $x $y 0.32
    sky130::via3_draw
}

# MOS geometry: finger pitch, ring size and pin offsets from the device centre
proc mos_geometry {model w l nf} {
    if {[string match pfet* $model]} {
        set gate_to_polycont 0.32
    } else {
        set gate_to_polycont 0.275
    }
    set leff $l
    if {$nf > 1 && $l < 0.185} {set leff 0.185}
    set pitch [expr {$leff + 0.29}]
    set core_x [expr {($nf - 1) * $pitch + $leff + 0.58}]
    set core_y [expr {$w + 2 * ($gate_to_polycont + 0.165)}]
    set ring_x [expr {$core_x + 0.85}]
    set ring_y [expr {$core_y + 0.69}]
    return [dict create pitch $pitch ring_x $ring_x ring_y $ring_y \
        half_x [expr {$ring_x / 2 + 0.265}] half_y [expr {$ring_y / 2 + 0.265}] \
        gate_y [expr {-($w / 2.0 + $gate_to_polycont)}] sd_y [expr {$w / 2.0 - 0.2}]]
}

# Layout state of the cell being drawn
proc reset_cell {} {
    global pins row_right row_half caps_placed
    set pins {}
    set row_right 0.0
    set row_half 0.0
    set caps_placed {}
}

proc add_pin {net channel x y kind} {
    global pins
    lappend pins [list $net $channel [grid $x] [grid $y] $kind]
}

# One MOSFET at centre (x, 0); nets in schematic order d g s b
proc place_mos {model w l nf x nets} {
    global row_half
    set geometry [mos_geometry $model $w $l $nf]
    dict with geometry {}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf m 1 guard 1 viagl 100 topc 1 botc 1]
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] 0um
    lassign $nets drain gate source body
    for {set k 0} {$k <= $nf} {incr k} {
        set bar_x [expr {$x - $nf * $pitch / 2.0 + $k * $pitch}]
        add_pin [expr {$k % 2 ? $source : $drain}] top $bar_x $sd_y m1
    }
    for {set k 0} {$k < $nf} {incr k} {
        set gate_x [expr {$x - ($nf - 1) * $pitch / 2.0 + $k * $pitch}]
        add_pin $gate bottom $gate_x $gate_y gate

        # The unused top gate contact of a short device is below the metal 1 minimum area.
        rect m1 [expr {$gate_x - 0.2}] [expr {-$gate_y - 0.115}] [expr {$gate_x + 0.2}] [expr {-$gate_y + 0.115}]
    }
    add_pin $body top [expr {$x - $ring_x / 2.0}] [expr {$ring_y / 2.0 - 0.4}] m1
    set row_half [expr {max($row_half, $half_y)}]
    return $half_x
}

# Places devices left to right from row_right; each item is {model w l nf nets}
proc place_group {items} {
    global row_right group_gap
    if {$row_right != 0.0} {
        set row_right [expr {$row_right + $group_gap}]
    }
    foreach item $items {
        lassign $item model w l nf nets
        set half_x [dict get [mos_geometry $model $w $l $nf] half_x]
        set x [grid [expr {$row_right + $half_x}]]
        place_mos $model $w $l $nf $x $nets
        set row_right [expr {$x + $half_x}]
    }
}

# MIM capacitor with its centre at (x, y); top plate first
proc place_mim {w l x y top bottom} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
    add_pin $top top [expr {$x - 0.73}] [expr {$y - $l / 2.0 + 0.3}] m4
    add_pin $bottom top [expr {$x + $w / 2.0 + 0.67}] [expr {$y - $l / 2.0}] m4
}

# MIM capacitor below the generator's 2 um minimum, drawn by hand in the switch row with its centre
# at (x, 0). The generator would round it up to 2 x 2 um, twice the capacitance. The metal 3
# plate runs on to the right to a via2, clear of the capacitor, and both plates go to the top
# channel, the bottom on a metal 2 strap and the top on a metal 4 stub from its contact.
proc place_small_mim {w l x top bottom} {
    set half_w [expr {$w / 2.0}]
    set half_l [expr {$l / 2.0}]
    rect m3 [expr {$x - $half_w - 0.2}] [expr {-$half_l - 0.2}] [expr {$x + $half_w + 0.9}] [expr {$half_l + 0.2}]
    rect mimcap [expr {$x - $half_w}] [expr {-$half_l}] [expr {$x + $half_w}] $half_l
    centred_box $x 0 0.32
    paint mimcc
    rect m4 [expr {$x - 0.21}] -0.21 [expr {$x + 0.21}] 0.21
    set via_x [expr {$x + $half_w + 0.55}]
    via2_at $via_x 0
    add_pin $bottom top $via_x 0 m2
    add_pin $top top $x 0 m4
    return [expr {$x + $half_w + 0.9}]
}

# Channel wiring: every pin is strapped to a metal 3 track of its net above or below the row.
# Metal 2 straps come from the devices, metal 4 stubs from the capacitors.
proc track_nets {channel} {
    global pins
    set nets {}
    foreach pin $pins {
        lassign $pin net pin_channel
        if {$pin_channel eq $channel && [lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    return $nets
}

proc route {order} {
    global pins row_half row_right pitch_track track_width strap_width tracks
    set top_nets [track_nets top]
    set bottom_nets [track_nets bottom]

    # track order: given nets first, the rest as found
    set tracks [dict create]
    foreach channel {top bottom} sign {1 -1} {
        set nets [set ${channel}_nets]
        set ordered {}
        foreach net $order {
            if {[lsearch -exact $nets $net] >= 0} {lappend ordered $net}
        }
        foreach net $nets {
            if {[lsearch -exact $ordered $net] < 0} {lappend ordered $net}
        }
        set index 0
        foreach net $ordered {
            set y [grid [expr {$sign * ($row_half + 1.5 + $index * $pitch_track)}]]
            dict set tracks $channel $net [list $y 1e9 -1e9]
            incr index
        }
    }

    # bridges for nets on both sides of the row
    set bridge_x [expr {$row_right + 1.5}]
    foreach net $bottom_nets {
        if {[lsearch -exact $top_nets $net] < 0} continue
        set y_top [lindex [dict get $tracks top $net] 0]
        set y_bottom [lindex [dict get $tracks bottom $net] 0]
        rect m2 [expr {$bridge_x - $strap_width / 2}] $y_bottom [expr {$bridge_x + $strap_width / 2}] $y_top
        via2_at $bridge_x $y_top
        via2_at $bridge_x $y_bottom
        extend_track top $net $bridge_x
        extend_track bottom $net $bridge_x
        set bridge_x [expr {$bridge_x + 1.0}]
    }

    # straps
    set used {}
    set stubs {}
    foreach pin $pins {
        lassign $pin net channel x y kind
        set y_track [lindex [dict get $tracks $channel $net] 0]
        extend_track $channel $net $x
        switch $kind {
            m1 - gate - m2 {
                set key "$channel/m2/$x"
                if {[lsearch -exact $used $key] >= 0} {error "two straps at x = $x"}
                lappend used $key
                if {$kind ne "m2"} {
                    via1_at $x $y [expr {$kind eq "gate" ? "horizontal" : "vertical"}]
                }
                rect m2 [expr {$x - $strap_width / 2}] $y [expr {$x + $strap_width / 2}] $y_track
                via2_at $x $y_track
            }
            m4 {
                set low [expr {min($y, $y_track)}]
                set high [expr {max($y, $y_track)}]
                foreach stub $stubs {
                    lassign $stub other_x other_low other_high
                    if {abs($other_x - $x) < 0.8 && $low < $other_high + 0.4 && $high > $other_low - 0.4} {
                        error "metal 4 stubs of $net at x = $x and at x = $other_x overlap"
                    }
                }
                lappend stubs [list $x $low $high]
                rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $y_track
                via3_at $x $y_track
            }
        }
    }

    # tracks
    dict for {channel nets} $tracks {
        dict for {net track} $nets {
            lassign $track y x_min x_max
            rect m3 [expr {$x_min - 0.5}] [expr {$y - $track_width / 2}] \
                [expr {$x_max + 0.5}] [expr {$y + $track_width / 2}]
        }
    }
}

proc extend_track {channel net x} {
    global tracks
    lassign [dict get $tracks $channel $net] y x_min x_max
    dict set tracks $channel $net [list $y [expr {min($x_min, $x)}] [expr {max($x_max, $x)}]]
}

# Port labels on metal 3, at the left end of each port's track, in schematic order, then the
# labels of the inner nets
proc label_ports {ports} {
    global tracks track_width
    set index 1
    set labelled {}
    foreach port $ports {
        set found 0
        foreach channel {top bottom} {
            if {![dict exists $tracks $channel $port]} continue
            lassign [dict get $tracks $channel $port] y x_min
            set x [expr {$x_min - 0.5}]
            box values [um $x] [um [expr {$y - $track_width / 2}]] [um [expr {$x + 0.4}]] [um [expr {$y + $track_width / 2}]]
            label $port FreeSans 0.2um 0 0 0 c met3
            port make $index
            set found 1
            break
        }
        if {!$found} {error "port $port has no wire"}
        incr index
    }

    # Inner nets carry their schematic names too, for the benches that probe them in the
    # extracted netlist.
    foreach channel {top bottom} {
        dict for {net track} [dict get $tracks $channel] {
            if {[lsearch -exact $ports $net] >= 0 || [lsearch -exact $labelled $net] >= 0} continue
            lassign $track y x_min
            set x [expr {$x_min - 0.5}]
            box values [um $x] [um [expr {$y - $track_width / 2}]] [um [expr {$x + 0.4}]] [um [expr {$y + $track_width / 2}]]
            label $net FreeSans 0.2um 0 0 0 c met3
            lappend labelled $net
        }
    }
}

proc sizes_of {table instance} {
    set at [lsearch -exact $table $instance]
    if {$at < 0} {error "no size for $instance"}
    return [lrange $table [expr {$at + 1}] [expr {$at + 4}]]
}

# Builds a row item from the size table: {model w_finger l nf nets}
proc device {table instance nets} {
    lassign [sizes_of $table $instance] model w l nf
    return [list $model [expr {double($w) / $nf}] $l $nf $nets]
}

# ---------------------------------------------------------------- bm_ota1

proc draw_ota1 {} {
    global ota1_sizes ota1_caps row_right row_half pitch_track group_gap

    reset_cell
    cellname create bm_ota1
    load bm_ota1

    # nmos sinks, cascodes and load references
    set items {}
    foreach {instance nets} {
        XMS1 {foldp cmref vss vss}
        XMS3 {foldp cmgate vss vss}
        XMS4 {foldn cmgate vss vss}
        XMS2 {foldn cmref vss vss}
        XMC1 {outp vbnc foldp vss}
        XMC2 {outn vbnc foldn vss}
        XMRN {cmref cmref vss vss}
        XMRPN {vbpload vbn vss vss}
    } {
        lappend items [device $ota1_sizes $instance $nets]
    }
    place_group $items

    # The CMFB switches of both types sit together under their capacitors, so the flying-capacitor
    # and cmfb tracks stay short. Long, their couplings to the outputs and to each other made the
    # sensed common mode follow x1 by 4 % on the extracted cell.
    set switches_left [expr {$row_right + $group_gap}]
    set items {}
    foreach {instance nets} {
        XS1N {flyoutp phi2 vocm vss}
        XS2N {flygatep phi2 cmref vss}
        XS3N {flyoutn phi2 vocm vss}
        XS4N {flygaten phi2 cmref vss}
        XS5N {flyoutp phi1 outp vss}
        XS6N {flygatep phi1 cmfb vss}
        XS7N {flyoutn phi1 outn vss}
        XS8N {flygaten phi1 cmfb vss}
    } {
        lappend items [device $ota1_sizes $instance $nets]
    }
    place_group $items
    set items {}
    foreach {instance nets} {
        XS1P {flyoutp phi2b vocm vdd}
        XS2P {flygatep phi2b cmref vdd}
        XS3P {flyoutn phi2b vocm vdd}
        XS4P {flygaten phi2b cmref vdd}
        XS5P {flyoutp phi1b outp vdd}
        XS6P {flygatep phi1b cmfb vdd}
        XS7P {flyoutn phi1b outn vdd}
        XS8P {flygaten phi1b cmfb vdd}
    } {
        lappend items [device $ota1_sizes $instance $nets]
    }
    place_group $items

    # pmos sources, cascodes and load references
    set items {}
    foreach {instance nets} {
        XMP1 {topp vbpload vdd vdd}
        XMT  {tail vbp vdd vdd}
        XMP2 {topn vbpload vdd vdd}
        XMC3 {outp vbpc topp vdd}
        XMC4 {outn vbpc topn vdd}
        XMRP {vbpload vbpload vdd vdd}
        XMRNP {cmref vbpload vdd vdd}
        XMRNT {cmref vbp vdd vdd}
    } {
        lappend items [device $ota1_sizes $instance $nets]
    }
    place_group $items

    # Input pair in its own well on tail: units in A B B A order, mirrored about the centre,
    # with a dummy unit at each end whose every terminal is on tail.
    lassign [sizes_of $ota1_sizes XM1] model w l units
    lassign [sizes_of $ota1_sizes XM2] model2 w2 l2 units2
    if {$w != $w2 || $l != $l2 || $units != $units2 || $model ne $model2} {
        error "XM1 and XM2 must match"
    }
    set unit_w [expr {double($w) / $units}]
    set a [list $model $unit_w $l 1 {foldn inp tail tail}]
    set b [list $model $unit_w $l 1 {foldp inn tail tail}]
    set dummy [list $model $unit_w $l 1 {tail tail tail tail}]
    set items [list $dummy]
    for {set k 0} {$k < $units / 2} {incr k} {
        if {$k % 2} {lappend items $b $a $a $b} else {lappend items $a $b $b $a}
    }
    lappend items $dummy
    place_group $items

    # CMFB capacitors above the top channel, over the switches
    set x $switches_left
    set top_tracks [expr {[llength [track_nets top]] + 4}]
    set cap_bottom [expr {$row_half + 1.5 + $top_tracks * $pitch_track + 2.0}]
    foreach {instance top bottom} {
        XCC1 cmfb outp
        XCF1 flygatep flyoutp
        XCF2 flygaten flyoutn
        XCC2 cmfb outn
    } {
        set at [lsearch -exact $ota1_caps $instance]
        lassign [lrange $ota1_caps [expr {$at + 1}] [expr {$at + 2}]] w l
        set x [expr {$x + $w / 2.0 + 1.0}]
        place_mim $w $l $x [expr {$cap_bottom + $l / 2.0 + 0.2}] $top $bottom
        set x [expr {$x + $w / 2.0 + 3.0}]
    }

    route {vdd vss tail foldp foldn topp topn outp outn cmfb}
    label_ports {vdd vss inp inn outp outn vocm vbp vbpc vbnc vbn phi1 phi1b phi2 phi2b cmfb cmgate}
}

# ---------------------------------------------------------------- bm_sc1

# Unit capacitor array, top row first. Each name is one unit: IP and IN are Ci1 of the two halves,
# SP and SN are Cs1, and a ring of dummy units surrounds the sixteen. A half turn about the array
# centre maps one half onto the other. A mirror about the vertical centre line, as the 3 x 4 array
# had, would leave each Ci1 centroid 4/7 of a unit pitch above or below its Cs1. With the half turn
# each Ci1 centroid falls exactly on its Cs1 unit.
set sc1_array {
    {IN IP IN IN}
    {IP IN SN IN}
    {IP SP IP IN}
    {IP IP IN IP}
}

# unit type: top plate net, bottom plate net
set sc1_unit_nets {
    IP {sump x1p}
    IN {sumn x1n}
    SP {topp botp}
    SN {topn botn}
}

proc draw_sc1 {} {
    global sc1_sizes sc1_caps row_right

    reset_cell
    cellname create bm_sc1
    load bm_sc1

    # nmos switches, their dummies and the reset switches
    set items {}
    foreach {instance nets} {
        XMINPN   {inp phi1 botp vss}
        XDINPNA  {inp phi1b inp vss}
        XDINPNB  {botp phi1b botp vss}
        XMDPPN   {botp dacp refp vss}
        XMDNPN   {botp dacn refn vss}
        XMTVPN   {topp phi1e vicm vss}
        XDTVPNA  {topp phi1eb topp vss}
        XDTVPNB  {vicm phi1eb vicm vss}
        XMTSPN   {topp phi2e sump vss}
        XDTSPNA  {topp phi2eb topp vss}
        XDTSPNB  {sump phi2eb sump vss}
        XMRSPN   {x2n phi1 crp vss}
        XDRSPNA  {x2n phi1b x2n vss}
        XDRSPNB  {crp phi1b crp vss}
        XMINNN   {inn phi1 botn vss}
        XDINNNA  {inn phi1b inn vss}
        XDINNNB  {botn phi1b botn vss}
        XMDPNN   {botn dacp refn vss}
        XMDNNN   {botn dacn refp vss}
        XMTVNN   {topn phi1e vicm vss}
        XDTVNNA  {topn phi1eb topn vss}
        XDTVNNB  {vicm phi1eb vicm vss}
        XMTSNN   {topn phi2e sumn vss}
        XDTSNNA  {topn phi2eb topn vss}
        XDTSNNB  {sumn phi2eb sumn vss}
        XMRSNN   {x2p phi1 crn vss}
        XDRSNNA  {x2p phi1b x2p vss}
        XDRSNNB  {crn phi1b crn vss}
        XMRSHN   {crp phi2 crn vss}
        XDRSHNA  {crp phi2b crp vss}
        XDRSHNB  {crn phi2b crn vss}
        XMRSUM   {sump rsts sumn vss}
        XMRCMP   {sump rsts vicm vss}
        XMRCMN   {sumn rsts vicm vss}
        XMRXN    {x1p rsts x1n vss}
    } {
        lappend items [device $sc1_sizes $instance $nets]
    }
    place_group $items

    # resonator capacitors
    foreach {instance top bottom} {XCRP topp crp XCRN topn crn} {
        lassign [sizes_of $sc1_caps $instance] w l
        set x [expr {$row_right + $::group_gap + 1.5 + $w / 2.0 + 0.2}]
        set row_right [place_small_mim $w $l $x $top $bottom]
    }

    # pmos switches and their dummies
    set items {}
    foreach {instance nets} {
        XMINPP   {inp phi1b botp vdd}
        XDINPPA  {inp phi1 inp vdd}
        XDINPPB  {botp phi1 botp vdd}
        XMDPPP   {botp dacpb refp vdd}
        XMDNPP   {botp dacnb refn vdd}
        XMTVPP   {topp phi1eb vicm vdd}
        XDTVPPA  {topp phi1e topp vdd}
        XDTVPPB  {vicm phi1e vicm vdd}
        XMTSPP   {topp phi2eb sump vdd}
        XDTSPPA  {topp phi2e topp vdd}
        XDTSPPB  {sump phi2e sump vdd}
        XMRSPP   {x2n phi1b crp vdd}
        XDRSPPA  {x2n phi1 x2n vdd}
        XDRSPPB  {crp phi1 crp vdd}
        XMINNP   {inn phi1b botn vdd}
        XDINNPA  {inn phi1 inn vdd}
        XDINNPB  {botn phi1 botn vdd}
        XMDPNP   {botn dacpb refn vdd}
        XMDNNP   {botn dacnb refp vdd}
        XMTVNP   {topn phi1eb vicm vdd}
        XDTVNPA  {topn phi1e topn vdd}
        XDTVNPB  {vicm phi1e vicm vdd}
        XMTSNP   {topn phi2eb sumn vdd}
        XDTSNPA  {topn phi2e topn vdd}
        XDTSNPB  {sumn phi2e sumn vdd}
        XMRSNP   {x2p phi1b crn vdd}
        XDRSNPA  {x2p phi1 x2p vdd}
        XDRSNPB  {crn phi1 crn vdd}
        XMRSHP   {crp phi2b crn vdd}
        XDRSHPA  {crp phi2 crp vdd}
        XDRSHPB  {crn phi2 crn vdd}
        XMRXP    {x1p rstsb x1n vdd}
    } {
        lappend items [device $sc1_sizes $instance $nets]
    }
    place_group $items

    draw_array
    route {vdd vss}
    label_ports {vdd vss inp inn refp refn vicm sump sumn x1p x1n x2p x2n phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb dacp dacpb dacn dacnb rsts rstsb}
}

# Capacitor array above the top channel of the switch row. Top plates are joined by metal 5 lines
# over each column, bottom plates by metal 2 lines in the gap left of each column, and both come
# down to the channel on metal 4. The dummy ring is one net on metal 4, tied to vss.
proc draw_array {} {
    global sc1_unit sc1_array sc1_unit_nets row_half pitch_track

    set unit $sc1_unit
    set pitch_x [expr {$unit + 6.8}]
    set pitch_y [expr {$unit + 2.3}]
    set half_plate_x [expr {$unit / 2.0 + 0.93}]
    set half_plate_y [expr {$unit / 2.0 + 0.2}]
    set rows [expr {[llength $sc1_array] + 2}]
    set columns [expr {[llength [lindex $sc1_array 0]] + 2}]

    set top_tracks [expr {[llength [track_nets top]] + 10}]
    set line_end [expr {$row_half + 1.5 + $top_tracks * $pitch_track + 2.0}]
    set y0 [expr {$line_end + 2.0 + $half_plate_y}]
    set x0 [expr {$half_plate_x + 1.0}]

    # units, row 0 at the bottom
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$x0 + $column * $pitch_x}]
            set y [expr {$y0 + $row * $pitch_y}]
            set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit l $unit]
            box values 0 0 0 0
            getcell $name child 0 0 parent [um $x] [um $y]
        }
    }

    # dummy ring: each top plate is tied to its bottom plate strip and to the next dummy
    set ring {}
    for {set column 0} {$column < $columns} {incr column} {lappend ring [list 0 $column]}
    for {set row 1} {$row < $rows} {incr row} {lappend ring [list $row [expr {$columns - 1}]]}
    for {set column [expr {$columns - 2}]} {$column >= 0} {incr column -1} {lappend ring [list [expr {$rows - 1}] $column]}
    for {set row [expr {$rows - 2}]} {$row > 0} {incr row -1} {lappend ring [list $row 0]}
    foreach place $ring {
        lassign $place row column
        set x [expr {$x0 + $column * $pitch_x}]
        set y [expr {$y0 + $row * $pitch_y}]
        rect m4 [expr {$x + 10.0}] [expr {$y - 0.5}] [expr {$x + $unit / 2.0 + 0.9}] [expr {$y + 0.5}]
    }
    foreach from [lrange $ring 0 end-1] to [lrange $ring 1 end] {
        lassign $from row1 column1
        lassign $to row2 column2
        set x1 [expr {$x0 + $column1 * $pitch_x}]
        set y1 [expr {$y0 + $row1 * $pitch_y}]
        set x2 [expr {$x0 + $column2 * $pitch_x}]
        set y2 [expr {$y0 + $row2 * $pitch_y}]
        if {$row1 == $row2} {
            rect m4 [expr {min($x1, $x2)}] [expr {$y1 - 0.5}] [expr {max($x1, $x2)}] [expr {$y1 + 0.5}]
        } else {
            rect m4 [expr {$x1 - 0.5}] [expr {min($y1, $y2)}] [expr {$x1 + 0.5}] [expr {max($y1, $y2)}]
        }
    }
    add_pin vss top [expr {$x0 - 6.0}] [expr {$y0 - $unit / 2.0 + 0.3}] m4

    # active units: metal 5 top lines over the column, metal 2 bottom lines left of it
    set array_rows [llength $sc1_array]
    for {set column 1} {$column < $columns - 1} {incr column} {
        set x [expr {$x0 + $column * $pitch_x}]
        set types {}
        for {set row 1} {$row < $rows - 1} {incr row} {
            set type [lindex $sc1_array [expr {$array_rows - $row}] [expr {$column - 1}]]
            if {[lsearch -exact $types $type] < 0} {lappend types $type}
        }
        set slot 0
        foreach type $types {
            lassign [dict get $sc1_unit_nets $type] top bottom
            set top_x [expr {$x - 10.0 + $slot * 3.5}]
            set bottom_x [expr {$x - $half_plate_x - 1.0 - $slot * 1.2}]
            set highest $line_end
            for {set row 1} {$row < $rows - 1} {incr row} {
                if {[lindex $sc1_array [expr {$array_rows - $row}] [expr {$column - 1}]] ne $type} continue
                set y [expr {$y0 + $row * $pitch_y}]
                set highest [expr {max($highest, $y)}]

                # Magic allows no via4 over the capacitor contact, so the top plate is
                # taken out on metal 4 to a via4 in the gap below the unit.
                set via_y [expr {$y - $unit / 2.0 - 0.88}]
                rect m4 [expr {$top_x - 0.59}] $via_y [expr {$top_x + 0.59}] [expr {$y - $unit / 2.0 + 0.5}]
                centred_box $top_x $via_y 1.18
                sky130::via4_draw
                rect m3 [expr {$x - $half_plate_x - 3.9}] [expr {$y - 1.0}] [expr {$x - $half_plate_x + 0.1}] [expr {$y + 1.0}]
                via2_at $bottom_x $y
            }
            rect m5 [expr {$top_x - 0.8}] [expr {$line_end - 0.8}] [expr {$top_x + 0.8}] $highest
            centred_box $top_x $line_end 1.18
            sky130::via4_draw
            add_pin $top top $top_x $line_end m4

            rect m2 [expr {$bottom_x - 0.2}] $line_end [expr {$bottom_x + 0.2}] $highest
            via2_at $bottom_x $line_end
            rect m3 [expr {$bottom_x - 0.21}] [expr {$line_end - 0.8}] [expr {$bottom_x + 0.21}] $line_end
            via3_at $bottom_x [expr {$line_end - 0.8}]
            add_pin $bottom top $bottom_x [expr {$line_end - 0.8}] m4
            incr slot
        }
    }
}

# ---------------------------------------------------------------- main

# Magic reports a script error and still exits with 0, so every step runs under catch and an error
# ends Magic with status 1.
proc write_cell {draw name out_dir} {
    $draw
    select top cell
    puts "$name size [box size]"
    drc check
    drc catchup
    puts "$name Magic DRC by cell: [drc listall count]"
    gds write $out_dir/$name.gds
}

if {[catch {
    set out_dir build/layout
    file mkdir $out_dir
    snap internal
    write_cell draw_ota1 bm_ota1 $out_dir
    write_cell draw_sc1 bm_sc1 $out_dir
} message]} {
    puts stderr "layout: $message"
    exit 1
}

quit -noprompt
