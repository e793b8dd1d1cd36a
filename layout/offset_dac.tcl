# draws the offset trim dac and writes build/layout/offset_dac.gds
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/offset_dac.tcl

source layout/procs.tcl
source layout/dac.tcl

# pmos units of 1 by 8 um on shared diffusion, finger pitch 8.38 um
set pitch 8.38
set row [unitrow 8 14]
set side [unitrow 8 7]
set middle [unitrow 8 2]
set dummy [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l 8 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set switchp [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l 0.45 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set switchn [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.45 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]

load offset_dac

# dummy finger sharing an outer source strip, its gate tied to that strip
proc dummy {name x y direction} {
    global dummy pitch
    set centre [expr {$x + $direction * $pitch / 2}]
    set outer [expr {$x + $direction * $pitch}]
    place $dummy $name $centre $y
    rail_strip $outer $y
    set inner [expr {$outer - $direction * 0.42}]
    rect metal1 [expr {min($outer, $inner) - 0.13}] [expr {$y + 0.2}] [expr {max($outer, $inner) + 0.13}] [expr {$y + 0.705}]
    return $outer
}

# floorplan
# eight column rows around a centre row; a column is the pair of fingers on one drain strip
# in every column row, 16 units, so s6 takes four columns, s5 two and s4 the middle one.
# The centre row holds s3, s2 and s1 and, in a two-finger device at the centre, s0 and the
# fixed unit on b. Columns jump the centre row and its channel on metal4.
set columns {s6 s5 s6 s4 s6 s5 s6}
set ys {12.4 9.3 6.2 3.1 -6.8 -9.9 -13.0 -16.1}
set centre 0.0
set spine -78.5
set half 7
set bias vpt
set track(s3) -2.4
set track(s2) -3.0
set track(s1) -3.6
set track(s0) -4.2
set track(b) -4.8
set track(s6) -18.7
set track(s5) -19.3
set track(s4) -19.9
set collector(vpt) 78.0
set collector(s3) 78.8
set collector(s2) 79.6
set collector(s1) 80.4
set collector(s0) 81.2
set collector(s4) 82.0
set collector(s5) 82.8
set collector(s6) 83.6
set tiex 85.0
set px 86.5
set nx 90.5

# unit array
column_rows dummy
centre_row dummy {s3 s2 s1 s0 b}

# vpt line joining the row gates
vwire metal2 $collector(vpt) [expr {[lindex $ys end] + 0.475}] [expr {[lindex $ys 0] + 0.775}] 0.3

# columns, tracks and well ties
column_straps $columns
collector_tracks {s3 s2 s1 s0 b} {s6 s5 s4}
vdd_spine -14.0

# steering switches, one row a bit: pmos to b, nmos to a, gates joined on d
set rowsof {s0 0 s1 1 s2 2 s3 3 s4 4 s5 5 s6 6}
foreach {net k} $rowsof {
    set hop [switch_pair $k $net xb$k xa$k]
    via 1 [expr {$nx + 0.415}] $hop
}
set first [expr {[lindex $ys 0] - 0.25}]
set last [expr {[lindex $ys 6] - 0.25}]
vwire metal2 [expr {$px + 0.415}] $last $first 0.3
vwire metal2 [expr {$nx + 0.415}] $last $first 0.3

# substrate tie beside the nmos switches
box values [expr {$nx + 1.85}]um -14.0um [expr {$nx + 2.15}]um 13.5um
sg13g2::subconn_draw

# ports, in the schematic's order
pin a metal2 [expr {$nx + 0.265}] 0.0 [expr {$nx + 0.565}] 0.4
pin b metal2 [expr {$px + 0.265}] 0.0 [expr {$px + 0.565}] 0.4
pin vpt metal2 [expr {$collector(vpt) - 0.15}] 1.5 [expr {$collector(vpt) + 0.15}] 1.9
gate_pins d 7
pin vdd metal1 [expr {$spine - 0.3}] -0.2 [expr {$spine + 0.3}] 0.2
pin vss metal1 [expr {$nx + 1.85}] -0.2 [expr {$nx + 2.15}] 0.2

finish offset_dac
