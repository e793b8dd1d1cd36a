# draws the clamp cell and writes build/layout/clamp.gds
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/clamp.tcl

source layout/procs.tcl

set ntail [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 2 nf 5 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set ncas [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 0.5 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set psource [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 2 nf 3 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set pclamp [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 1 nf 3 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]

load clamp

# floorplan
# one row: tail, cascode, npn pair, clamp and source, each pmos in its own well
set xnt -15.2
set xnk -7.8
set xqk -3.35
set xqr 3.35
set xpq 10.0
set xpk 19.0
set rail -6.3

place $ntail xnt $xnt 0
place $ncas xnk $xnk 0
place npn13G2 xqk $xqk 0
place npn13G2 xqr $xqr 0
place $pclamp xpq $xpq 0
place $psource xpk $xpk 0

# strip centres
set tail_ek {}
set tail_vss {}
foreach offset {-5.95 -1.19 3.57} {
    lappend tail_ek [expr {$xnt + $offset}]
}
foreach offset {-3.57 1.19 5.95} {
    lappend tail_vss [expr {$xnt + $offset}]
}
set clamp_cr [list [expr {$xpq - 2.07}] [expr {$xpq + 0.69}]]
set clamp_vss [list [expr {$xpq - 0.69}] [expr {$xpq + 2.07}]]
set source_cr [list [expr {$xpk - 3.57}] [expr {$xpk + 1.19}]]
set source_vdd [list [expr {$xpk - 1.19}] [expr {$xpk + 3.57}]]

# ek: both emitters and the tail drains on metal2
hwire metal2 [lindex $tail_ek 0] $xqr 0 0.6
foreach x $tail_ek {
    via 1 $x 0
}

# clamp gates up to ek on metal3, beside qr's emitter
via 2 3.0 0
vwire metal3 3.0 0 5.125 0.3
hwire metal3 3.0 $xpq 5.125 0.3
stack $xpq 5.125 2

# ck from qk's collector to the cascode source
hwire metal1 [expr {$xnk + 0.44}] [expr {$xqk + 0.9}] 1.13 0.24

# cr from qr's collector to the clamp sources and the source drains
hwire metal1 [expr {$xqr + 0.9}] [lindex $clamp_cr 0] 1.13 0.24
hwire metal2 [lindex $clamp_cr 0] [lindex $source_cr 1] 2.5 0.3
foreach x [concat $clamp_cr $source_cr] {
    via 1 $x 2.5
}

# vss strips down to the rail
foreach x [concat $tail_vss $clamp_vss] {
    vwire metal1 $x $rail -5.0 0.26
}
hwire metal1 [expr {$xnt - 6.1}] [expr {$xpq + 2.2}] $rail 0.6
box values [expr {$xnt - 5.9}]um [expr {$rail - 0.15}]um [expr {$xpq + 2.0}]um [expr {$rail + 0.15}]um
sg13g2::subconn_draw

# well ties along the top: cr for the clamp, vdd for the source
rect nwell [expr {$xpq - 2.84}] 0 [expr {$xpq + 2.84}] 7.3
rect nwell [expr {$xpk - 4.34}] 0 [expr {$xpk + 4.34}] 7.3
foreach {x half} [list $xpq 2.1 $xpk 3.6] {
    rect hvnsd [expr {$x - $half - 0.07}] 6.18 [expr {$x + $half + 0.07}] 6.62
    rect hvnsc [expr {$x - $half}] 6.25 [expr {$x + $half}] 6.55
    rect metal1 [expr {$x - $half - 0.05}] 6.2 [expr {$x + $half + 0.05}] 6.6
}
set tie_cr [lindex $clamp_cr 0]
vwire metal2 $tie_cr 2.5 6.4 0.3
via 1 $tie_cr 6.4
foreach x $source_vdd {
    via 1 $x 4.4
    vwire metal2 $x 4.4 6.4 0.3
    via 1 $x 6.4
}

# pads for the ports on the cascode drain, the bases and the gates
rect metal1 [expr {$xnk - 0.57}] -2.0 [expr {$xnk - 0.31}] -1.6
rect metal1 [expr {$xqk - 0.2}] -1.26 [expr {$xqk + 0.2}] -1.02
rect metal1 [expr {$xqr - 0.2}] -1.26 [expr {$xqr + 0.2}] -1.02
foreach x [list $xnt $xpq $xpk] {
    rect metal1 [expr {$x - 0.2}] 5.045 [expr {$x + 0.2}] 5.205
}

# the cascode's own gate contact is under the minimum metal1 area
rect metal1 [expr {$xnk - 0.3}] 5.045 [expr {$xnk + 0.3}] 5.345

# ports, in the schematic's order
pin xo metal1 [expr {$xnk - 0.57}] -2.0 [expr {$xnk - 0.31}] -1.6
pin xb metal1 [expr {$xqk - 0.2}] -1.26 [expr {$xqk + 0.2}] -1.02
pin vclamp metal1 [expr {$xqr - 0.2}] -1.26 [expr {$xqr + 0.2}] -1.02
pin vcasn metal1 [expr {$xnk - 0.2}] 5.045 [expr {$xnk + 0.2}] 5.205
pin vbn metal1 [expr {$xnt - 0.2}] 5.045 [expr {$xnt + 0.2}] 5.205
pin vbp metal1 [expr {$xpk - 0.2}] 5.045 [expr {$xpk + 0.2}] 5.205
pin vdd metal1 [expr {$xpk - 0.2}] 6.2 [expr {$xpk + 0.2}] 6.6
pin vss metal1 -12.0 [expr {$rail - 0.3}] -11.6 [expr {$rail + 0.3}]

finish clamp
