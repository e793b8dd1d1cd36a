# draws the ota core cell and writes build/layout/ota.gds
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl

source layout/procs.tcl

# no metal2 on the mos strips: a full-length strip adds about 0.4 fF to the gate beside it
set ncas [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 0.5 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set ptop [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 1 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set pcas [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 0.5 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]

load ota

# floorplan
# npn quad centred on the origin, cascodes left and right of it, pmos load above
set qx 3.35
set qy 3.555
set nx 8.7
set ny 0.5
set yc 15.0
set yt 26.8

# npn quad, A B / B A, all in R0
place npn13G2 xqa1 -$qx $qy
place npn13G2 xqb1 $qx $qy
place npn13G2 xqb2 -$qx -$qy
place npn13G2 xqa2 $qx -$qy

# collector, base and emitter rows of each quad row
set c1 [expr {$qy + 1.13}]
set c2 [expr {-$qy + 1.13}]
set b1 [expr {$qy - 1.14}]
set b2 [expr {-$qy - 1.14}]

# common emitter on metal2
hwire metal2 -4.095 4.095 $qy 0.6
hwire metal2 -4.095 4.095 -$qy 0.6
vwire metal2 0 -$qy $qy 0.6

# nmos cascodes, sources on the inner side
place $ncas xnca -$nx $ny
place $ncas xncb $nx $ny

# collectors ca and cb: metal1 to the cascodes, metal3 and metal4 across the quad centre
hwire metal1 -8.41 -0.85 $c1 0.24
hwire metal1 0.85 8.41 $c1 0.24
hwire metal1 -4.275 -1.45 $c2 0.24
hwire metal1 1.45 4.275 $c2 0.24
stack -1.0 $c1 2
stack 1.6 $c2 2
vwire metal3 -1.0 $c1 1.0 0.3
hwire metal3 -1.15 1.75 1.0 0.3
vwire metal3 1.6 1.0 $c2 0.3
stack 1.0 $c1 3
stack -1.6 $c2 3
vwire metal4 1.0 $c1 1.0 0.3
hwire metal4 1.15 -1.75 1.0 0.3
vwire metal4 -1.6 1.0 $c2 0.3

# bases: inp takes xqa1 and xqa2, inn takes xqb1 and xqb2
hwire metal1 -5.45 -2.375 $b1 0.24
via 1 -5.3 $b1
vwire metal2 -5.3 $b1 -9.15 0.3
hwire metal2 -5.45 4.0 -9.0 0.3
via 1 3.85 -9.0
vwire metal1 3.85 -9.15 $b2 0.3

hwire metal1 2.375 5.45 $b1 0.24
via 1 5.3 $b1
vwire metal2 5.3 $b1 -8.35 0.3
hwire metal2 5.45 -4.0 -8.2 0.3
via 1 -3.85 -8.2
vwire metal1 -3.85 -8.35 $b2 0.3

# vcasn joins both cascode gates above the quad
set gy [expr {$ny + 5.125}]
vwire metal1 -$nx $gy 8.35 0.3
vwire metal1 $nx $gy 8.35 0.3
hwire metal1 -8.85 8.85 8.2 0.3

# substrate ties left, right and below
box values -11.2um -10.3um -10.9um 5.0um
sg13g2::subconn_draw
box values 10.9um -10.3um 11.2um 5.0um
sg13g2::subconn_draw
box values -11.2um -10.6um 11.2um -10.3um
sg13g2::subconn_draw

# pmos load in one nwell: cascode row A B B A, top row A A B B B B A A
# strips are assigned so that neighbouring fingers face each other on the same net
set pcas_x {-3.0 -1.0 1.0 3.0}
set pcas_side {a b b a}
set pcas_left {da pb out pa}
set pcas_right {pa out pb da}
set ptop_x {-8.4 -6.0 -3.6 -1.2 1.2 3.6 6.0 8.4}
set ptop_side {a a b b b b a a}

foreach x $pcas_x side $pcas_side index {1 2 3 4} {
    place $pcas xpc$side$index $x $yc
}
foreach x $ptop_x side $ptop_side index {1 2 3 4 5 6 7 8} {
    place $ptop xpt$side$index $x $yt
}

rect nwell -10.0 [expr {$yc - 5.8}] 11.1 [expr {$yt + 7.5}]

# bus rows: da over out under the cascodes, pb over pa between the rows
set bus(da) [expr {$yc - 5.45}]
set bus(out) [expr {$yc - 6.05}]
set bus(pb) [expr {$yt - 5.45}]
set bus(pa) [expr {$yt - 6.05}]
hwire metal1 -10.35 3.6 $bus(da) 0.3
hwire metal1 -0.7 9.3 $bus(out) 0.3
hwire metal1 -3.06 3.06 $bus(pb) 0.3
hwire metal1 -7.86 7.86 $bus(pa) 0.3

# cascode row: upper bus by a metal1 stub, lower bus and the sources by metal2 jumpers
foreach x $pcas_x left $pcas_left right $pcas_right {
    foreach strip [list [expr {$x - 0.44}] [expr {$x + 0.44}]] net [list $left $right] {
        switch $net {
            da {
                vwire metal1 $strip [expr {$yc - 4.9}] $bus(da) 0.3
            }
            out {
                via 1 $strip [expr {$yc - 4.8}]
                vwire metal2 $strip [expr {$yc - 4.8}] $bus(out) 0.3
                via 1 $strip $bus(out)
            }
            default {
                via 1 $strip [expr {$yc + 4.6}]
                vwire metal2 $strip [expr {$yc + 4.6}] $bus($net) 0.3
                via 1 $strip $bus($net)
            }
        }
    }
}
hwire metal1 -3.5 3.5 [expr {$yc + 5.175}] 0.26

# top row: sources up to the vdd rail, drains down to pb by metal1 or to pa by metal2
set index 0
foreach x $ptop_x side $ptop_side {
    set flip [expr {$index % 2}]
    set source [expr {$flip ? $x + 0.69 : $x - 0.69}]
    set drain [expr {$flip ? $x - 0.69 : $x + 0.69}]
    via 1 $source [expr {$yt + 4.6}]
    vwire metal2 $source [expr {$yt + 4.6}] [expr {$yt + 7.1}] 0.3
    if {$side eq "b"} {
        vwire metal1 $drain [expr {$yt - 4.9}] $bus(pb) 0.3
    } else {
        via 1 $drain [expr {$yt - 4.8}]
        vwire metal2 $drain [expr {$yt - 4.8}] $bus(pa) 0.3
        via 1 $drain $bus(pa)
    }
    incr index
}

# mirror gates on da, fed up the left side
set tgate [expr {$yt + 5.195}]
hwire metal1 -10.35 8.9 $tgate 0.3
vwire metal2 -10.2 $bus(da) $tgate 0.3
via 1 -10.2 $bus(da)
via 1 -10.2 $tgate

# nmos cascode drains up to da and out
foreach x [list [expr {-$nx - 0.44}] [expr {$nx + 0.44}]] net {da out} {
    via 1 $x [expr {$ny + 4.6}]
    vwire metal2 $x [expr {$ny + 4.6}] $bus($net) 0.3
    via 1 $x $bus($net)
}

# well tie along the top and down the right side, and the vdd rail
# the side strip keeps the cascode row within 20 um of a tie
rect hvnsd -9.07 [expr {$yt + 6.38}] 10.42 [expr {$yt + 6.82}]
rect hvnsd 9.98 9.93 10.42 [expr {$yt + 6.82}]
rect hvnsc -9.0 [expr {$yt + 6.45}] 10.35 [expr {$yt + 6.75}]
rect hvnsc 10.05 10.0 10.35 [expr {$yt + 6.75}]
rect metal1 -9.05 [expr {$yt + 6.4}] 10.4 [expr {$yt + 7.15}]
rect metal1 10.0 9.95 10.4 [expr {$yt + 7.15}]
rect metal2 -9.3 [expr {$yt + 6.3}] 9.3 [expr {$yt + 7.2}]
for {set x -8.0} {$x <= 8.0} {set x [expr {$x + 2.0}]} {
    pad via1 $x [expr {$yt + 7.0}] 0.2
}

# ports, in the schematic's order
pin inp metal2 -1.0 -9.15 -0.6 -8.85
pin inn metal2 -1.0 -8.35 -0.6 -8.05
pin out metal1 5.0 [expr {$bus(out) - 0.15}] 5.4 [expr {$bus(out) + 0.15}]
pin tail metal2 -0.3 -0.2 0.3 0.2
pin vcasn metal1 -0.2 8.05 0.2 8.35
pin vcasp metal1 -0.2 [expr {$yc + 5.045}] 0.2 [expr {$yc + 5.305}]
pin vdd metal2 -0.2 [expr {$yt + 6.3}] 0.2 [expr {$yt + 7.2}]
pin vss metal1 -0.2 -10.6 0.2 -10.3

finish ota
