# trim dac unit array, read from the floorplan globals of each dac script

# pmos units of 1 um width on shared diffusion
proc unitrow {length fingers} {
    return [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l $length nf $fingers viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
}

# strip to the rail, drain strip to metal2
proc rail_strip {x y} {
    vwire metal1 $x [expr {$y - 0.4}] [expr {$y - 1.6}] 0.26
}
proc drain_via {x y} {
    via 1 $x [expr {$y - 0.1}]
}

# column rows
# ends is the script's dummy command. It takes an instance name, x, y and a direction and
# returns the x of the outer strip.
proc column_rows {ends} {
    global row ys half pitch spine collector bias
    set index 0
    foreach y $ys {
        place $row xrow$index 0 $y
        for {set i 0} {$i <= 2 * $half} {incr i} {
            set x [expr {($i - $half) * $pitch}]
            if {$i % 2 == 0} {
                rail_strip $x $y
            } else {
                drain_via $x $y
            }
        }
        set left [{*}$ends xrowl$index [expr {-$half * $pitch}] $y -1]
        set right [{*}$ends xrowr$index [expr {$half * $pitch}] $y 1]
        welltie $left $right [expr {$y - 1.6}]
        hwire metal1 $spine $right [expr {$y - 1.6}] 0.36

        # gate over the right dummy on metal2
        set x [expr {$half * $pitch - 0.5}]
        via 1 $x [expr {$y + 0.625}]
        hwire metal2 $x $collector($bias) [expr {$y + 0.625}] 0.3
        incr index
    }
}

# centre row: side device, middle pair, mirrored side device, one um between their end strips
# nets lists the bits of the side device from the outside in, then the bit and the fixed
# unit of the middle pair
proc centre_row {ends nets} {
    global side middle pitch centre spine tiex track collector bias inner outer
    lassign $nets third second first zero fixed
    set inner [expr {$pitch + 1.0}]
    set outer [expr {$inner + 7 * $pitch}]
    place $side xcentrel [expr {-($inner + $outer) / 2}] $centre
    place $middle xcentrem 0 $centre
    place $side xcentrer [expr {($inner + $outer) / 2}] $centre
    set left [{*}$ends xcentreld [expr {-$outer}] $centre -1]
    set right [{*}$ends xcentrerd $outer $centre 1]
    foreach x [list -$outer 0 $outer] {
        rail_strip $x $centre
    }
    foreach k {2 4 6} {
        rail_strip [expr {-$outer + $k * $pitch}] $centre
        rail_strip [expr {$outer - $k * $pitch}] $centre
    }
    set strips [list $third [expr {-$outer + $pitch}] $second [expr {-$outer + 3 * $pitch}] $third [expr {-$outer + 5 * $pitch}] \
        $first -$inner $zero -$pitch $fixed $pitch $first $inner \
        $third [expr {$outer - 5 * $pitch}] $second [expr {$outer - 3 * $pitch}] $third [expr {$outer - $pitch}]]
    foreach {net x} $strips {
        drain_via $x $centre
        vwire metal2 $x [expr {$centre - 0.1}] $track($net) 0.3
        via 2 $x $track($net)
    }
    hwire metal1 -$inner -$pitch [expr {$centre + 0.625}] 0.16
    hwire metal1 $pitch $inner [expr {$centre + 0.625}] 0.16
    welltie $left $right [expr {$centre - 1.6}]
    hwire metal1 $spine $tiex [expr {$centre - 1.6}] 0.36
    set x [expr {$outer - 0.5}]
    via 1 $x [expr {$centre + 0.625}]
    hwire metal2 $x $collector($bias) [expr {$centre + 0.625}] 0.3
}

# columns down to the bank, over the centre row on metal4
proc column_straps {nets} {
    global ys half pitch centre track
    set top [expr {[lindex $ys 0] - 0.1}]
    set above [expr {$centre + 1.2}]
    set below [expr {[lindex $ys 4] + 1.2}]
    set i 1
    foreach net $nets {
        set x [expr {($i - $half) * $pitch}]
        vwire metal2 $x $top $above 0.3
        via 2 $x $above 0.4
        via 3 $x $above 0.4
        vwire metal4 $x $above $below 0.3
        via 3 $x $below 0.4
        via 2 $x $below 0.4
        vwire metal2 $x $below $track($net) 0.3
        via 2 $x $track($net)
        incr i 2
    }
}

# tracks out to the collectors, the fixed unit straight to its switch line
proc collector_tracks {centre_nets column_nets} {
    global half pitch outer px track collector
    lassign $centre_nets third second first zero fixed
    foreach net [list $third $second $first $zero] {
        hwire metal3 [expr {-$outer + $pitch}] $collector($net) $track($net) 0.3
        via 2 $collector($net) $track($net)
    }
    hwire metal3 $pitch [expr {$px + 0.415}] $track($fixed) 0.3
    via 2 [expr {$px + 0.415}] $track($fixed)
    foreach net $column_nets {
        hwire metal3 [expr {-($half - 1) * $pitch}] $collector($net) $track($net) 0.3
        via 2 $collector($net) $track($net)
    }
}

# vdd spine and the well tie beside the switches
proc vdd_spine {tie_bottom} {
    global ys spine tiex px
    set bottom [lindex $ys end]
    welltie [expr {$spine - 0.15}] [expr {$spine + 0.15}] [expr {[lindex $ys 0] - 1.6}]
    rect hvnsc [expr {$spine - 0.15}] [expr {$bottom - 1.75}] [expr {$spine + 0.15}] [expr {[lindex $ys 0] - 1.6}]
    rect hvnsd [expr {$spine - 0.22}] [expr {$bottom - 1.82}] [expr {$spine + 0.22}] [expr {[lindex $ys 0] - 1.38}]
    vwire metal1 $spine [expr {$bottom - 1.8}] [expr {[lindex $ys 0] - 1.4}] 0.6
    rect hvnsc [expr {$tiex - 0.15}] $tie_bottom [expr {$tiex + 0.15}] 12.9
    rect hvnsd [expr {$tiex - 0.22}] [expr {$tie_bottom - 0.07}] [expr {$tiex + 0.22}] 12.97
    rect nwell [expr {$spine - 1.0}] [expr {$bottom - 2.6}] [expr {$px + 1.4}] [expr {[lindex $ys 0] + 1.4}]
}

# steering pair of bit row k, returns the height of its collector hop
proc switch_pair {k net pname nname} {
    global ys px nx switchp switchn track collector
    set y [lindex $ys $k]
    place $switchp $pname $px $y
    place $switchn $nname $nx $y
    set hop [expr {$y - 0.1}]
    via 2 $collector($net) $hop
    vwire metal2 $collector($net) $hop $track($net) 0.3
    hwire metal3 $collector($net) [expr {$nx - 0.415}] $hop 0.3
    foreach x [list [expr {$px - 0.415}] [expr {$nx - 0.415}]] {
        via 1 $x $hop 0.4
        via 2 $x $hop 0.4
    }
    via 1 [expr {$px + 0.415}] $hop
    hwire metal1 [expr {$px - 0.2}] [expr {$nx + 0.2}] [expr {$y + 0.625}] 0.16
    return $hop
}

# switch gate pins, one a bit
proc gate_pins {prefix count} {
    global ys px
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {[lindex $ys $k] + 0.625}]
        pin $prefix$k metal1 [expr {$px + 1.8}] [expr {$y - 0.08}] [expr {$px + 2.2}] [expr {$y + 0.08}]
    }
}
