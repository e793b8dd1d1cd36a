# draws the bias cell and writes build/layout/bias.gds
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias.tcl

source layout/procs.tcl

# M1 to M2, M2 to M3, along a metal3 track and back down
proc drop {x1 y1 x2 y2 track} {
    via 1 $x1 $y1
    vwire metal2 $x1 $y1 $track 0.3
    via 2 $x1 $track
    hwire metal3 $x1 $x2 $track 0.3
    via 2 $x2 $track
    vwire metal2 $x2 $track $y2 0.3
    via 1 $x2 $y2
}

set mos {viagate 0 botc 0 viasrc 0 viadrn 0}
set nmirror [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 2 nf 2 conn_gates 1 {*}$mos]
set ndiode [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 2 nf 1 {*}$mos]
set nstring [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 0.5 nf 5 conn_gates 1 {*}$mos]
set nfoot [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 1 nf 5 conn_gates 1 {*}$mos]
set pmirror [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 2 nf 1 {*}$mos]
set phalf [magic::gencell_makecell sg13g2::sg13_hv_pmos w 5 l 2 nf 1 {*}$mos]
set pstring [magic::gencell_makecell sg13g2::sg13_hv_pmos w 9 l 2 nf 5 conn_gates 1 {*}$mos]
set pdiode [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2.5 l 1 nf 1 {*}$mos]
set rwide18 [magic::gencell_makecell sg13g2::rppd w 2.5 l 18 bar 0 guard 0 vias 0]
set rwide53 [magic::gencell_makecell sg13g2::rppd w 2.5 l 53 bar 0 guard 0 vias 0]
set rnarrow80 [magic::gencell_makecell sg13g2::rppd w 0.5 l 80 bar 0 guard 0 vias 0]

load bias

# floorplan
# pmos row over two nmos rows on the left, each drain dropping to the device below it,
# and the resistor string in five columns on the right
set yn2 7.0
set yn1 20.5
set yp 38.0
set top 81.5

# pmos row in one vdd well
place $pmirror xp4 2.0 $yp
place $pmirror xp3 5.4 $yp
place $pmirror xp0 8.8 $yp
place $pstring xp1 16.84 [expr {$yp + 0.5}]
place $phalf xp2 24.88 $yp
place $pdiode xpp 27.7 $yp

# upper nmos row
place $nmirror xnb 2.6 $yn1
place $ndiode xnm 7.2 $yn1
place $nmirror xn1 11.8 $yn1
place $nmirror xn0 17.6 $yn1
place $nmirror xn2 23.4 $yn1

# lower nmos row
place $nfoot xnr 8.0 $yn2
place $nstring xnn 20.0 $yn2

# resistor columns, tops level
set c1 37.5
set c2 41.4
set c3 44.3
set c4 46.2
set c5 48.1
place $rwide53 xr1b $c1 [expr {$top - 26.74}]
place $rwide53 xr1a $c2 [expr {$top - 26.74}]
place $rwide18 xr2 $c2 [expr {$top - 54.68 - 9.24}]
place $rnarrow80 xrcb $c3 [expr {$top - 40.24}]
place $rnarrow80 xrca $c4 [expr {$top - 40.24}]

# the resistor columns
extblock 36.0 0.6 48.6 81.9

# pmos sources down to the vdd rail
foreach x {3.19 6.59 9.99 13.27 18.03 22.79} {
    vwire metal1 $x [expr {$yp - 6.3}] [expr {$yp - 3.9}] 0.26
}
vwire metal1 26.07 [expr {$yp - 6.3}] [expr {$yp - 1.6}] 0.26
vwire metal1 28.39 [expr {$yp - 6.3}] [expr {$yp - 1.0}] 0.3
hwire metal1 0.2 29.0 [expr {$yp - 6.3}] 0.6

# vbp gates, with xp0 as the diode
hwire metal1 2.0 24.88 [expr {$yp + 5.125}] 0.16
vwire metal1 24.88 [expr {$yp + 2.545}] [expr {$yp + 5.205}] 0.16
vwire metal1 7.61 [expr {$yp + 4.8}] [expr {$yp + 5.205}] 0.3

# xp1 drains strapped on metal2, then vcasn on metal4 down to xnn
foreach x {10.89 15.65 20.41} {
    via 1 $x [expr {$yp - 3.6}]
}
hwire metal2 10.89 20.41 [expr {$yp - 3.6}] 0.3
via 2 20.0 [expr {$yp - 3.6}] 0.4
via 3 20.0 [expr {$yp - 3.6}] 0.4
vwire metal4 20.0 [expr {$yp - 3.6}] [expr {$yn2 + 5.7}] 0.3
vwire metal1 20.0 [expr {$yn2 + 5.1}] [expr {$yn2 + 5.9}] 0.4
stack 20.0 [expr {$yn2 + 5.7}] 3

# diode on xpp, whose single gate contact stops short of the strips
vwire metal1 27.01 [expr {$yp + 1.0}] [expr {$yp + 1.455}] 0.3
hwire metal1 27.01 27.7 [expr {$yp + 1.375}] 0.16

# vclamp from the xp2 drain down to the foot of rca, on metal3
via 1 23.69 [expr {$yp - 1.6}]
vwire metal2 23.69 [expr {$yp - 1.6}] [expr {$yp - 4.0}] 0.3
via 2 23.69 [expr {$yp - 4.0}]
hwire metal3 23.69 $c5 [expr {$yp - 4.0}] 0.3
vwire metal3 $c5 [expr {$yp - 4.0}] [expr {$top - 80.48}] 0.3
stack $c5 [expr {$top - 80.48}] 2

# well tie under the pmos row
rect nwell 0.04 [expr {$yp - 7.3}] 29.16 [expr {$yp + 5.525}]
rect hvnsd 0.73 [expr {$yp - 6.52}] 28.47 [expr {$yp - 6.08}]
rect hvnsc 0.8 [expr {$yp - 6.45}] 28.4 [expr {$yp - 6.15}]

# drains down to the upper nmos row, each along its own metal3 track
drop 0.81 [expr {$yp - 4.6}] 2.6 [expr {$yn1 + 4.4}] 26.7
drop 4.21 [expr {$yp - 4.6}] 6.01 $yn1 27.4
drop 7.61 [expr {$yp - 4.6}] 11.8 [expr {$yn1 + 4.4}] 28.1
drop 27.01 [expr {$yp - 1.0}] 23.4 [expr {$yn1 + 4.4}] 28.8

# vbn on to its port
hwire metal3 2.6 32.5 26.7 0.3
via 2 32.5 26.7
vwire metal2 32.5 26.7 [expr {$yn1 + 5.5}] 0.3
via 1 32.5 [expr {$yn1 + 5.5}]
vwire metal1 32.5 [expr {$yn1 + 5.1}] [expr {$yn1 + 5.65}] 0.3

# ibias gates and the diodes of the upper nmos row
hwire metal1 11.8 23.4 [expr {$yn1 + 5.125}] 0.16
foreach x {2.6 17.6} {
    vwire metal1 $x [expr {$yn1 + 4.8}] [expr {$yn1 + 5.205}] 0.26
}
vwire metal1 6.01 [expr {$yn1 + 0.8}] [expr {$yn1 + 1.205}] 0.3
hwire metal1 6.01 7.2 [expr {$yn1 + 1.125}] 0.16

# upper nmos sources down to the vss rail
foreach x {0.22 4.98 14.18 9.42 15.22 19.98 21.02 25.78} {
    vwire metal1 $x [expr {$yn1 - 6.3}] [expr {$yn1 - 5.0}] 0.26
}
vwire metal1 8.39 [expr {$yn1 - 6.3}] [expr {$yn1 - 1.0}] 0.3
hwire metal1 0.0 34.2 [expr {$yn1 - 6.3}] 0.6
box values 0.3um [expr {$yn1 - 6.45}]um 34.0um [expr {$yn1 - 6.15}]um
sg13g2::subconn_draw

# lower nmos row: xnr sources to the rail, xnn sources to nc, both as diodes
foreach x {5.93 8.69 11.45} {
    vwire metal1 $x [expr {$yn2 - 6.3}] [expr {$yn2 - 5.0}] 0.26
}
hwire metal1 0.9 12.0 [expr {$yn2 - 6.3}] 0.6
vwire metal1 1.2 [expr {$yn2 - 6.3}] [expr {$yn1 - 6.3}] 0.6
box values 4.4um [expr {$yn2 - 6.45}]um 11.8um [expr {$yn2 - 6.15}]um
sg13g2::subconn_draw
foreach x {4.55 7.31 10.07 17.8 19.56 21.32} {
    vwire metal1 $x [expr {$yn2 + 4.8}] [expr {$yn2 + 5.205}] 0.26
}
foreach x {18.68 20.44 22.2} {
    vwire metal1 $x [expr {$yn2 - 5.4}] [expr {$yn2 - 5.0}] 0.26
}

# nc to the foot of r2
hwire metal1 18.55 $c2 [expr {$yn2 - 5.4}] 0.3
vwire metal1 $c2 [expr {$yn2 - 5.4}] [expr {$top - 73.16}] 0.3

# nq from the xnr gate to the foot of r1b
vwire metal1 8.0 [expr {$yn2 + 5.1}] [expr {$yn2 + 5.65}] 0.3
via 1 8.0 [expr {$yn2 + 5.5}]
vwire metal2 8.0 [expr {$yn2 + 5.5}] 10.0 0.3
hwire metal2 8.0 35.2 10.0 0.3
vwire metal2 35.2 10.0 [expr {$top - 53.48}] 0.3
hwire metal2 35.2 $c1 [expr {$top - 53.48}] 0.3
via 1 $c1 [expr {$top - 53.48}]

# string joints: r1 halves at the top, rc halves at the top, vclamp at the foot of rca
hwire metal1 $c1 $c2 $top 0.3
hwire metal1 $c3 $c4 $top 0.3
hwire metal1 $c4 $c5 [expr {$top - 80.48}] 0.3

# vref: r1a over r2, and the foot of rcb beside them
vwire metal1 $c2 [expr {$top - 54.68}] [expr {$top - 53.48}] 0.6
hwire metal1 $c2 43.3 [expr {$top - 54.08}] 0.3
vwire metal1 43.3 [expr {$top - 80.48}] [expr {$top - 54.08}] 0.3
hwire metal1 43.3 $c3 [expr {$top - 80.48}] 0.3

# pads for the ports on gate contacts
rect metal1 27.4 [expr {$yp + 1.295}] 28.0 [expr {$yp + 1.455}]
rect metal1 6.9 [expr {$yn1 + 1.045}] 7.5 [expr {$yn1 + 1.205}]

# ports, in the schematic's order
pin ibias metal1 17.4 [expr {$yn1 + 5.045}] 17.8 [expr {$yn1 + 5.205}]
pin vref metal1 42.2 [expr {$top - 54.23}] 42.6 [expr {$top - 53.93}]
pin vcasn metal1 19.8 [expr {$yn2 + 5.5}] 20.2 [expr {$yn2 + 5.9}]
pin vcasp metal1 27.5 [expr {$yp + 1.295}] 27.9 [expr {$yp + 1.455}]
pin vcasm metal1 7.0 [expr {$yn1 + 1.045}] 7.4 [expr {$yn1 + 1.205}]
pin vclamp metal1 47.0 [expr {$top - 80.63}] 47.4 [expr {$top - 80.33}]
pin vbn metal1 32.35 [expr {$yn1 + 5.3}] 32.65 [expr {$yn1 + 5.65}]
pin vbp metal1 8.6 [expr {$yp + 5.045}] 9.0 [expr {$yp + 5.205}]
pin vdd metal1 14.0 [expr {$yp - 6.6}] 14.4 [expr {$yp - 6.0}]
pin vss metal1 14.0 [expr {$yn1 - 6.6}] 14.4 [expr {$yn1 - 6.0}]

finish bias
