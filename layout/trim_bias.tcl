# draws the trim bias cell and writes build/layout/trim_bias.gds
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/trim_bias.tcl

source layout/procs.tcl

# pmos unit rows of 1 by 8 um fingers on shared diffusion, sources on the even strips,
# and a dummy finger at each end that shares the end strip
set fingers 18
set pitch [expr {8.0 + 0.38}]
set row [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l 8 nf $fingers viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set dummy [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l 8 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set sink [magic::gencell_makecell sg13g2::sg13_hv_nmos w 8 l 8 nf 6 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set diode [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 8 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]

load trim_bias

# strip x of a row centred on x = 0, strip 0 at the left
proc strip {index} {
    global fingers pitch
    return [expr {($index - $fingers / 2) * $pitch}]
}

# unit array
# eight rows, and every pair of fingers that shares a drain strip is one column over all rows,
# 16 units. lift1 and lift2 alternate, two columns of each on either side of the vpt diode's
# column at the centre.
set columns {lift1 lift2 lift1 lift2 vpt lift2 lift1 lift2 lift1}
set rows 8
set rowpitch 3.1
set left [strip -1]
set right [strip [expr {$fingers + 1}]]
set spine [expr {$left - 2.0}]

for {set r 0} {$r < $rows} {incr r} {
    set y [expr {-$r * $rowpitch}]
    place $row xrow$r 0 $y
    place $dummy xleft$r [strip -0.5] $y
    place $dummy xright$r [strip [expr {$fingers + 0.5}]] $y

    # sources and the dummies' outer strips down to the rail, dummy gates tied to them
    for {set i -1} {$i <= $fingers + 1} {incr i} {
        if {$i % 2 == 0 || $i == -1 || $i == $fingers + 1} {
            vwire metal1 [strip $i] [expr {$y - 0.4}] [expr {$y - 1.6}] 0.26
        }
    }
    for {set i 1} {$i < $fingers} {incr i 2} {
        via 1 [strip $i] [expr {$y - 0.1}]
    }
    foreach i [list -1 [expr {$fingers + 1}]] side {1 -1} {
        set x [strip $i]
        rect metal1 [expr {min($x, $x + 0.42 * $side) - 0.13}] [expr {$y + 0.2}] [expr {max($x, $x + 0.42 * $side) + 0.13}] [expr {$y + 0.705}]
    }
    welltie $left $right [expr {$y - 1.6}]
    hwire metal1 $spine $right [expr {$y - 1.6}] 0.36
}
set bottom [expr {-($rows - 1) * $rowpitch}]
rect nwell [expr {$spine - 1.0}] [expr {$bottom - 2.6}] [expr {$right + 5.0}] 1.4

# vdd spine with its own well tie
welltie [expr {$spine - 0.15}] [expr {$spine + 0.15}] 0.0
rect hvnsc [expr {$spine - 0.15}] [expr {$bottom - 1.75}] [expr {$spine + 0.15}] 0.0
rect hvnsd [expr {$spine - 0.22}] [expr {$bottom - 1.82}] [expr {$spine + 0.22}] 0.22
vwire metal1 $spine [expr {$bottom - 1.8}] 0.3 0.6

# bank of metal3 tracks below the array, one a net
set track(vpt) [expr {$bottom - 2.6}]
set track(lift1) [expr {$track(vpt) - 0.6}]
set track(lift2) [expr {$track(vpt) - 1.2}]
set collector(vpt) [expr {$right + 1.5}]
set collector(lift1) [expr {$right + 2.5}]
set collector(lift2) [expr {$right + 3.5}]

# columns on metal2 from the top row's drains down to their tracks
foreach net $columns index {1 3 5 7 9 11 13 15 17} {
    set x [strip $index]
    vwire metal2 $x -0.1 $track($net) 0.3
    via 2 $x $track($net)
}
foreach net {vpt lift1 lift2} {
    hwire metal3 [strip 1] $collector($net) $track($net) 0.3
    via 2 $collector($net) $track($net)
}

# gates out over the right dummy to the vpt collector, which also takes the diode column
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {-$r * $rowpitch + 0.625}]
    set x [expr {[strip $fingers] - 0.5}]
    via 1 $x $y
    hwire metal2 $x $collector(vpt) $y 0.3
}
set low [expr {$track(lift2) - 0.8}]
vwire metal2 $collector(vpt) 0.775 $track(vpt) 0.3
vwire metal2 $collector(lift1) $low $track(lift1) 0.3
vwire metal2 $collector(lift2) $low $track(lift2) 0.3

# nmos row below the well: iptat diode and its vpt copy on the left, the vref sink on the right
set yn [expr {$bottom - 10.0}]
set yd [expr {$yn + 3.0}]
place $diode xnd -30.0 $yd
place $diode xnc -18.0 $yd
place $sink xns 20.0 $yn

# iptat on the gate bars, which sit level, and the diode's drain strip up to it
set gate [expr {$yn + 4.125}]
hwire metal1 -34.0 -4.5 $gate 0.16
rect metal1 [expr {-30.0 + 3.9}] [expr {$yd + 0.7}] [expr {-30.0 + 4.32}] [expr {$gate + 0.08}]

# sources down to the substrate tie
set tie [expr {$yn - 5.0}]
foreach x [list [expr {-30.0 - 4.19}] [expr {-18.0 + 4.19}]] {
    vwire metal1 $x [expr {$yd - 0.9}] $tie 0.26
}
foreach index {1 3 5} {
    set x [expr {20.0 + ($index - 3) * 8.38}]
    vwire metal1 $x [expr {$yn - 3.9}] $tie 0.26
}
box values [expr {-36.0}]um [expr {$tie - 0.15}]um 46.0um [expr {$tie + 0.15}]um
sg13g2::subconn_draw

# vpt from the copy's drain up to its track
set x [expr {-18.0 - 4.19}]
via 1 $x [expr {$yd - 0.1}]
vwire metal2 $x [expr {$yd - 0.1}] $track(vpt) 0.3
via 2 $x $track(vpt)

# vref from the sink's drains to a bus below the tie
set bus [expr {$tie - 1.0}]
foreach index {0 2 4 6} {
    set x [expr {20.0 + ($index - 3) * 8.38}]
    via 1 $x [expr {$yn - 0.1}]
    vwire metal2 $x [expr {$yn - 0.1}] $bus 0.3
}
hwire metal2 [expr {20.0 - 3 * 8.38 - 0.15}] [expr {20.0 + 3 * 8.38 + 0.15}] $bus 0.4

# ports, in the schematic's order
pin iptat metal1 -12.2 [expr {$gate - 0.08}] -11.8 [expr {$gate + 0.08}]
pin vref metal2 19.8 [expr {$bus - 0.2}] 20.2 [expr {$bus + 0.2}]
pin vpt metal2 [expr {$collector(vpt) - 0.15}] 0.0 [expr {$collector(vpt) + 0.15}] 0.4
pin lift1 metal2 [expr {$collector(lift1) - 0.15}] $low [expr {$collector(lift1) + 0.15}] [expr {$low + 0.4}]
pin lift2 metal2 [expr {$collector(lift2) - 0.15}] $low [expr {$collector(lift2) + 0.15}] [expr {$low + 0.4}]
pin vdd metal1 [expr {$spine - 0.3}] -0.2 [expr {$spine + 0.3}] 0.2
pin vss metal1 0.0 [expr {$tie - 0.15}] 0.4 [expr {$tie + 0.15}]

finish trim_bias
