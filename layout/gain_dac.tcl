# draws the gain trim dac and writes build/layout/gain_dac.gds
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gain_dac.tcl

source layout/procs.tcl
source layout/dac.tcl

# pmos units of 1 by 4 um on shared diffusion, finger pitch 4.38 um
set pitch 4.38
set row [unitrow 4 38]
set side [unitrow 4 7]
set middle [unitrow 4 2]
set dummy [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l 4 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set switchp [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l 0.45 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set switchn [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.45 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set finger [magic::gencell_makecell sg13g2::sg13_hv_nmos w 3.75 l 3 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set cascode [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1.25 l 1 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]

load gain_dac

# dummy fingers sharing an outer source strip, each gate tied to the strip beyond it
proc dummies {count name x y direction} {
    global dummy pitch
    for {set k 0} {$k < $count} {incr k} {
        place $dummy $name$k [expr {$x + $direction * $pitch / 2}] $y
        set x [expr {$x + $direction * $pitch}]
        rail_strip $x $y
        rect metal1 [expr {$x - 0.34}] [expr {$y + 0.2}] [expr {$x + 0.34}] [expr {$y + 0.705}]
    }
    return $x
}

# floorplan
# eight column rows around a centre row; a column is the pair of fingers on one drain strip
# in every column row, 16 units. u7 takes eight columns, u6 and the diode four each, u5 two
# and u4 the middle one, so every bit is interdigitated with the diode it copies. The centre
# row holds u3, u2 and u1 and, in a two-finger device at the centre, u0 and the fixed unit
# on tail, with dummy fingers out to the width of the other rows. Columns jump the centre
# row and its channel on metal4.
set columns {u7 u6 vpg u7 u5 u7 vpg u6 u7 u4 u7 u6 vpg u7 u5 u7 vpg u6 u7}
set ys {12.4 9.3 6.2 3.1 -6.8 -9.9 -13.0 -16.1}
set centre 0.0
set spine -90.5
set half 19
set bias vpg
set track(u3) -2.4
set track(u2) -3.0
set track(u1) -3.6
set track(u0) -4.2
set track(tail) -4.8
set track(u7) -18.7
set track(u6) -19.3
set track(vpg) -19.9
set track(u5) -20.5
set track(u4) -21.1
set x 90.1
foreach net {vpg u3 u2 u1 u0 u4 u5 u6 u7} {
    set collector($net) $x
    set x [expr {$x + 0.8}]
}
set tiex 98.0
set px 99.5
set nx 103.5

# unit array
column_rows {dummies 1}
centre_row {dummies 12} {u3 u2 u1 u0 tail}

# vpg line from its track up to the row gates
vwire metal2 $collector(vpg) $track(vpg) [expr {[lindex $ys 0] + 0.775}] 0.3

# columns, tracks and well ties
column_straps $columns
collector_tracks {u3 u2 u1 u0 tail} {u7 u6 vpg u5 u4}
vdd_spine -17.0

# steering switches, one row a bit: pmos to tail, nmos to vss, gates joined on g
foreach net {u0 u1 u2 u3 u4 u5 u6 u7} k {0 1 2 3 4 5 6 7} {
    set hop [switch_pair $k $net xs$k xd$k]
    hwire metal1 [expr {$nx + 0.415}] [expr {$nx + 2.0}] $hop 0.26
}
vwire metal2 [expr {$px + 0.415}] [expr {[lindex $ys 7] - 0.25}] [expr {[lindex $ys 0] - 0.25}] 0.3

# substrate tie beside the nmos switches
box values [expr {$nx + 1.85}]um -17.0um [expr {$nx + 2.15}]um 13.5um
sg13g2::subconn_draw

# i_comp / 16 finger and its cascode beyond the tie, drain up to vpg on metal4
set yf -6.0
set xf [expr {$nx + 5.0}]
set xc [expr {$nx + 9.0}]
place $finger xnf $xf $yf
place $cascode xnfc $xc $yf
hwire metal1 [expr {$nx + 2.0}] [expr {$xf - 1.69}] [expr {$yf - 0.1}] 0.26
hwire metal1 [expr {$xf + 1.69}] [expr {$xc - 0.69}] [expr {$yf - 0.1}] 0.26
set x [expr {$xc + 0.69}]
set link [expr {$yf - 1.2}]
vwire metal1 $x [expr {$yf - 0.1}] $link 0.26
stack $x $link 3
hwire metal4 $collector(vpg) $x $link 0.3
via 2 $collector(vpg) $link 0.4
via 3 $collector(vpg) $link 0.4

# ports, in the schematic's order
pin icomp metal1 [expr {$xf - 0.2}] [expr {$yf + 1.92}] [expr {$xf + 0.2}] [expr {$yf + 2.08}]
pin tail metal2 [expr {$px + 0.265}] 0.0 [expr {$px + 0.565}] 0.4
gate_pins g 8
pin vcasm metal1 [expr {$xc - 0.2}] [expr {$yf + 0.67}] [expr {$xc + 0.2}] [expr {$yf + 0.83}]
pin vdd metal1 [expr {$spine - 0.3}] -0.2 [expr {$spine + 0.3}] 0.2
pin vss metal1 [expr {$nx + 1.85}] -0.2 [expr {$nx + 2.15}] 0.2

finish gain_dac
