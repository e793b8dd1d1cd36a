source layout/procs.tcl

# cascode, device, device, cascode in a row: the cascodes' inner strips to the devices' outer
# strips below, the devices' inner strips up to the rail, the device gates joined on one strap
# and the cascode gates on a strap above it
proc quad {cascode device names xs y half length rail} {
    lassign $names name1c name1 name2 name2c
    lassign $xs x1c x1 x2 x2c
    place $cascode $name1c $x1c $y
    place $device $name1 $x1 $y
    place $device $name2 $x2 $y
    place $cascode $name2c $x2c $y
    set top [expr {$y + $half}]
    set bottom [expr {$y - $half - 0.025}]
    set reach [expr {$length / 2.0}]

    rect metal1 [expr {$x1c + 4.94}] [expr {$bottom - 0.3}] [expr {$x1 - $reach - 0.06}] [expr {$bottom + 0.1}]
    rect metal1 [expr {$x2 + $reach + 0.06}] [expr {$bottom - 0.3}] [expr {$x2c - 4.94}] [expr {$bottom + 0.1}]

    # cascode fingers: outer and third strips joined below, second and inner strips above
    foreach xc [list $x1c $x2c] side {-1 1} {
        set outer [expr {$xc + $side * 5.07}]
        set third [expr {$xc - $side * 1.69}]
        set second [expr {$xc + $side * 1.69}]
        set inner [expr {$xc - $side * 5.07}]
        foreach x [list $outer $third] {
            via 1 $x [expr {$bottom + 0.25}]
        }
        hwire metal2 $outer $third [expr {$bottom + 0.25}] 0.3
        foreach x [list $second $inner] {
            via 1 $x [expr {$top - 0.4}]
        }
        hwire metal2 $second $inner [expr {$top - 0.4}] 0.3
    }
    foreach x [list [expr {$x1 + $reach + 0.19}] [expr {$x2 - $reach - 0.19}]] {
        via 1 $x [expr {$top - 0.4}]
        vwire metal2 $x [expr {$top - 0.4}] $rail 0.3
        via 1 $x $rail
    }

    set gate [expr {$top + 0.045}]
    rect metal1 [expr {$x1 - $reach + 0.02}] $gate [expr {$x2 + $reach - 0.02}] [expr {$gate + 0.3}]
    set strap [expr {$top + 0.9}]
    vwire metal1 $x1c $gate $strap 0.3
    vwire metal1 $x2c $gate $strap 0.3
    hwire metal1 [expr {$x1c - 0.15}] [expr {$x2c + 0.15}] $strap 0.3
    return [list $top $bottom $gate $strap]
}

# a drain strip down to its bus: one net of each pair on metal1, the other on metal2
proc drain_to_bus {net x ybot} {
    global bus
    if {$net in {ni pi gc}} {
        vwire metal1 $x [expr {$ybot + 0.1}] $bus($net) 0.26
    } else {
        via 1 $x [expr {$ybot + 0.25}]
        vwire metal2 $x [expr {$ybot + 0.25}] $bus($net) 0.3
    }
}

# row of nf fingers on shared diffusion without dummies, strip k at x0 + k pitch: the odd
# strips go up to the rail, the even strips between the ends down to their buses in the order
# of pattern, and both end strips, the diode's drains, up to the gate strap
proc source_row {cell name x0 pitch y half nf rail pattern} {
    place $cell $name [expr {$x0 + $nf * $pitch / 2.0}] $y
    set ytop [expr {$y + $half}]
    for {set k 1} {$k < $nf} {incr k 2} {
        set x [expr {$x0 + $k * $pitch}]
        via 1 $x [expr {$ytop - 0.4}]
        vwire metal2 $x [expr {$ytop - 0.4}] $rail 0.3
        via 1 $x $rail
    }
    foreach k [list 0 $nf] {
        vwire metal1 [expr {$x0 + $k * $pitch}] [expr {$ytop - 0.3}] [expr {$ytop + 0.205}] 0.26
    }
    set k 2
    foreach net $pattern {
        drain_to_bus $net [expr {$x0 + $k * $pitch}] [expr {$y - $half - 0.025}]
        incr k 2
    }
}

# a vss rail with its substrate tie
proc vss_rail {x1 x2 y} {
    box values [expr {$x1 + 0.2}]um [expr {$y - 0.15}]um [expr {$x2 - 0.2}]um [expr {$y + 0.15}]um
    sg13g2::subconn_draw
    rect metal1 $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
}

# a vdd rail with its well tie
proc vdd_rail {x1 x2 y} {
    welltie [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $y
    rect metal1 $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
}

set prow [magic::gencell_makecell sg13g2::sg13_hv_nmos w 22 l 2.34 nf 26 viagate 0 botc 0 conn_gates 0 viasrc 0 viadrn 0]
set ncas [magic::gencell_makecell sg13g2::sg13_hv_nmos w 20 l 2 nf 2 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set ndiode [magic::gencell_makecell sg13g2::sg13_hv_nmos w 25 l 1 nf 8 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set mrow [magic::gencell_makecell sg13g2::sg13_hv_pmos w 20 l 1.5 nf 26 viagate 0 botc 0 conn_gates 0 viasrc 0 viadrn 0]
set pcas [magic::gencell_makecell sg13g2::sg13_hv_pmos w 20 l 0.5 nf 6 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set srow [magic::gencell_makecell sg13g2::sg13_hv_pmos w 8 l 8 nf 10 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set ntail [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 8 nf 2 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set nmir [magic::gencell_makecell sg13g2::sg13_hv_nmos w 8 l 32 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set nmirc [magic::gencell_makecell sg13g2::sg13_hv_nmos w 8 l 3 nf 3 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]

load line_input

# floorplan
# bottom: the pin pair in two rows, with xnd beside the lower row and xnic, xnoc beside the
# upper one; above it, in its own nwell, the pmos mirror row with xpoc and xpic at its ends;
# then the nmos standing current mirror in two rows, right above xpoc for a short xo; top, in a
# second nwell, the standing current sources in two rows with the xpl fingers at their ends,
# and xnt below that nwell on the mirror's top vss rail
set y1 0.0
set y2 25.6
set xedge 88.9
set rail(plow) -13.0
set rail(p1) 12.6
set rail(p2) 38.2

# pin pair: two rows of 26 fingers at 2.72 um, drain strips A B B A and B A A B (A = ni,
# B = no), so the pair is common centroid over both rows
set xp0 16.8
set ppitch 2.72
for {set k 0} {$k <= 26} {incr k} {
    set xp($k) [expr {$xp0 + $k * $ppitch}]
}
set ptop1 [expr {$y1 + 11.0}]
set ptop2 [expr {$y2 + 11.0}]
set bus(ni) [expr {$y1 - 11.6}]
set bus(no) [expr {$y1 - 12.3}]
set bus1(ni) $bus(ni)
set bus1(no) $bus(no)
lassign [shared_row $prow xnp1 $xp0 $ppitch $y1 11.0 26 $rail(p1) \
    {ni no no ni ni no no ni ni no no ni} drain_to_bus] xiac
set bus(ni) [expr {$y2 - 11.6}]
set bus(no) [expr {$y2 - 12.3}]
shared_row $prow xnp2 $xp0 $ppitch $y2 11.0 26 $rail(p2) \
    {no ni ni no no ni ni no no ni ni no} drain_to_bus

# xnd beside the lower row, tops level; xnic and xnoc beside the upper row, bottoms level
set xnd 7.83
set xnic 4.0
set xnoc 10.1
place $ndiode xnd $xnd [expr {$ptop1 - 12.5}]
set yc [expr {$y2 - 1.0}]
set ctop [expr {$yc + 10.0}]
place $ncas xnic $xnic $yc
place $ncas xnoc $xnoc $yc

# ni and no: the cascode sources on the upper buses, both rows' buses joined on metal3
set xa 14.6
set xb 15.4
set cbot [expr {$yc - 10.025}]
foreach x [list [expr {$xnoc - 2.38}] [expr {$xnoc + 2.38}]] {
    via 1 $x [expr {$cbot + 0.25}]
    vwire metal2 $x [expr {$cbot + 0.25}] $bus(no) 0.3
}
foreach x [list [expr {$xnic - 2.38}] [expr {$xnic + 2.38}]] {
    vwire metal1 $x [expr {$cbot + 0.1}] $bus(ni) 0.26
}
hwire metal1 [expr {$xnic - 2.38}] $xp(22) $bus(ni) 0.3
hwire metal2 [expr {$xnoc - 2.53}] [expr {$xp(24) + 0.15}] $bus(no) 0.3
hwire metal1 $xa $xp(24) $bus1(ni) 0.3
hwire metal2 [expr {$xb - 0.15}] [expr {$xp(22) + 0.15}] $bus1(no) 0.3
stack $xa $bus1(ni) 2
stack $xa $bus(ni) 2
vwire metal3 $xa $bus1(ni) $bus(ni) 0.3
via 2 $xb $bus1(no)
via 2 $xb $bus(no)
vwire metal3 $xb $bus1(no) $bus(no) 0.3

# gc: the diode's even strips to its gate, the cascode gates joined above them
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$xnd + ($k - 4) * 1.38}]
    if {$k % 2 == 0} {
        vwire metal1 $x [expr {$ptop1 - 0.3}] [expr {$ptop1 + 0.205}] 0.26
    } else {
        via 1 $x [expr {$ptop1 - 0.4}]
        vwire metal2 $x [expr {$ptop1 - 0.4}] [expr {$ptop1 + 0.7}] 0.3
    }
}
rect metal1 [expr {$xnic - 2.38}] [expr {$ctop + 0.045}] [expr {$xnoc + 2.38}] [expr {$ctop + 0.345}]

# iac: the diode's odd strips to the lower gate strap, the xnic drain to the upper one,
# joined on metal3
set yiac1 [expr {$ptop1 + 0.7}]
set yiac2 [expr {$ptop2 + 0.7}]
hwire metal2 [expr {$xnd - 4.29}] [expr {$xiac + 0.15}] $yiac1 0.3
vwire metal2 $xiac $yiac1 [expr {$ptop1 + 0.195}] 0.3
via 1 $xiac [expr {$ptop1 + 0.195}]
via 1 $xnic [expr {$ctop - 0.4}]
vwire metal2 $xnic [expr {$ctop - 0.4}] $yiac2 0.3
hwire metal2 [expr {$xnic - 0.15}] [expr {$xiac + 0.15}] $yiac2 0.3
vwire metal2 $xiac $yiac2 [expr {$ptop2 + 0.195}] 0.3
via 1 $xiac [expr {$ptop2 + 0.195}]
set xlink [expr {$xp(0) + 1.0}]
via 2 $xlink $yiac1
via 2 $xlink $yiac2
vwire metal3 $xlink $yiac1 $yiac2 0.3

# vss rails with the substrate ties, a tie up the left edge and a strap down the right one
vss_rail 14.2 $xedge $rail(plow)
vss_rail 0.3 $xedge $rail(p1)
vss_rail 0.3 $xedge $rail(p2)
box values 0.45um -14.4um 0.75um [expr {$rail(p2) + 0.2}]um
sg13g2::subconn_draw
rect metal1 0.3 -14.4 0.9 [expr {$rail(p2) + 0.35}]

# pmos mirror row: 26 fingers at 1.88 um, drain strips A B B A three times (A = pi, B = po)
set wbot 40.1
set ym [expr {$wbot + 13.0}]
set mtop [expr {$ym + 10.0}]
set mbot [expr {$ym - 10.025}]
set rail(m) [expr {$mtop + 1.6}]
set xpoc 4.88
set xm0 8.74
set mpitch 1.88
set xpic 61.48
for {set k 0} {$k <= 26} {incr k} {
    set xm($k) [expr {$xm0 + $k * $mpitch}]
}
set bus(pi) [expr {$ym - 10.6}]
set bus(po) [expr {$ym - 11.3}]
lassign [shared_row $mrow xmp $xm0 $mpitch $ym 10.0 26 $rail(m) \
    {pi po po pi pi po po pi pi po po pi} drain_to_bus] xpd

# xpoc and xpic: sources on the even strips, drains on the odd ones joined above the gate
place $pcas xpoc $xpoc $ym
place $pcas xpic $xpic $ym
set yjoin [expr {$mtop + 0.95}]
foreach cas [list $xpoc $xpic] net {po pi} {
    for {set k 0} {$k <= 6} {incr k} {
        set x [expr {$cas + ($k - 3) * 0.88}]
        if {$k % 2 == 1} {
            via 1 $x [expr {$mtop - 0.4}]
            vwire metal2 $x [expr {$mtop - 0.4}] $yjoin 0.3
        } else {
            drain_to_bus $net $x $mbot
        }
    }
    rect metal1 [expr {$cas - 2.64}] [expr {$mtop + 0.045}] [expr {$cas + 2.64}] [expr {$mtop + 0.345}]
}
hwire metal2 [expr {$xpoc - 2.79}] [expr {$xm(22) + 0.15}] $bus(po) 0.3
hwire metal1 $xm(2) [expr {$xpic + 2.79}] $bus(pi) 0.3
hwire metal2 [expr {$xpoc - 2.79}] [expr {$xpoc + 1.91}] $yjoin 0.3

# pd: the xnoc drain up to the mirror's gate strap on metal3, the xpic drains to its far end
hwire metal2 [expr {$xnoc - 0.15}] [expr {$xpd + 0.15}] $yjoin 0.3
vwire metal2 $xpd $yjoin [expr {$mtop + 0.195}] 0.3
via 1 $xpd [expr {$mtop + 0.195}]
via 2 $xnoc $yjoin
vwire metal3 $xnoc $yjoin [expr {$ctop - 0.4}] 0.3
stack $xnoc [expr {$ctop - 0.4}] 2
set xpdr [expr {$xm(25) - 0.6}]
hwire metal2 [expr {$xpdr - 0.15}] [expr {$xpic + 1.91}] $yjoin 0.3
vwire metal2 $xpdr $yjoin [expr {$mtop + 0.195}] 0.3
via 1 $xpdr [expr {$mtop + 0.195}]

# nwell, tied under the vdd rail and along its bottom edge
# the bottom tie is needed because the lower ends of the 20 um mirror row are beyond the reach of
# the top tie, and it reaches vdd through the well alone
set wtop [expr {$rail(m) + 0.9}]
rect nwell 0.0 $wbot 67.5 $wtop
vdd_rail 0.5 67.0 $rail(m)
welltie 0.87 66.63 [expr {$wbot + 0.9}]
rect metal1 0.8 [expr {$wbot + 0.7}] 66.7 [expr {$wbot + 1.1}]

# nmos standing current mirror: two rows of xnsc xns xnr xnrc, strips xo nsb xo nsb |
# nsb vss | vss nrb | nrb nr nrb nr, both rows' nodes joined at the row ends
set ys1 [expr {$wtop + 5.5}]
set ys2 [expr {$ys1 + 11.5}]
set rail(s1) [expr {$ys1 + 6.2}]
set rail(s2) [expr {$ys2 + 6.2}]
set xsc 5.51
set xs 27.32
set xr 60.92
set xrc 82.73
foreach y [list $ys1 $ys2] yrail [list $rail(s1) $rail(s2)] index {1 2} {
    lassign [quad $nmirc $nmir [list xnsc$index xns$index xnr$index xnrc$index] \
        [list $xsc $xs $xr $xrc] $y 4.0 32 $yrail] stop($index) sbot($index) sg($index) sv($index)
}
vss_rail 3.0 $xedge $rail(s1)
vss_rail 3.0 $xedge $rail(s2)

# xo: the xpoc drains straight up to the xnsc drains of both rows
set xxo [expr {$xsc + 1.69}]
hwire metal2 [expr {$xpoc + 1.91}] $xxo $yjoin 0.3
via 2 $xxo $yjoin
vwire metal3 $xxo $yjoin [expr {$sbot(2) + 0.25}] 0.3
stack $xxo [expr {$sbot(1) + 0.25}] 2
stack $xxo [expr {$sbot(2) + 0.25}] 2

# nr: each xnrc drain to its row's gates
set xnr [expr {$xrc + 5.07}]
foreach index {1 2} {
    via 1 $xnr [expr {$stop($index) - 0.4}]
    vwire metal2 $xnr [expr {$stop($index) - 0.4}] [expr {$sg($index) + 0.15}] 0.3
    hwire metal2 [expr {$xr + 15.6}] $xnr [expr {$sg($index) + 0.15}] 0.3
    via 1 [expr {$xr + 15.6}] [expr {$sg($index) + 0.15}]
}
via 1 $xnr [expr {$sbot(2) + 0.25}]
vwire metal2 $xnr [expr {$sg(1) + 0.15}] [expr {$sbot(2) + 0.25}] 0.3

# nsb and nrb: the links below both rows joined
set xnsb [expr {$xs - 16.8}]
via 1 $xnsb [expr {$sbot(1) - 0.1}]
via 1 $xnsb [expr {$sbot(2) - 0.1}]
vwire metal2 $xnsb [expr {$sbot(1) - 0.1}] [expr {$sbot(2) - 0.1}] 0.3
set xnrb [expr {$xr + 16.8}]
stack $xnrb [expr {$sbot(1) - 0.1}] 2
stack $xnrb [expr {$sbot(2) - 0.1}] 2
vwire metal3 $xnrb [expr {$sbot(1) - 0.1}] [expr {$sbot(2) - 0.1}] 0.3

# vcasm: both cascode straps joined between the rows' inner strips
set xvm [expr {($xs + $xr) / 2.0}]
via 1 $xvm $sv(1)
via 1 $xvm $sv(2)
vwire metal2 $xvm $sv(1) $sv(2) 0.3

# standing current sources: two rows of 10 fingers at 8.38 um, drain strips C B A A B C and
# C A B B A C (A = gc, B = nr, C = vpl), so xps1 and xps2 are common centroid over both rows
# and xpl's four fingers close the row ends
set yb [expr {$rail(s2) + 8.3}]
set rail(mid) [expr {$yb + 5.6}]
set ya [expr {$rail(mid) + 6.0}]
set rail(top) [expr {$ya + 5.6}]
set vbot [expr {$yb - 4.8}]
set vtop [expr {$rail(top) + 0.9}]
set xs0 1.4
set spitch 8.38
set xs10 [expr {$xs0 + 10 * $spitch}]
set xgc $xnd
set bus(gc) [expr {$yb - 4.6}]
set bus(nr) [expr {$yb - 5.3}]
source_row $srow xsb $xs0 $spitch $yb 4.0 10 $rail(mid) {nr gc gc nr}
hwire metal1 $xgc [expr {$xs0 + 6 * $spitch}] $bus(gc) 0.3
hwire metal2 [expr {$xs0 + 2 * $spitch - 0.15}] [expr {$xnr + 0.15}] $bus(nr) 0.3
set bus1(gc) $bus(gc)
set bus1(nr) $bus(nr)
set bus(gc) [expr {$ya - 4.6}]
set bus(nr) [expr {$ya - 5.3}]
source_row $srow xsa $xs0 $spitch $ya 4.0 10 $rail(top) {gc nr nr gc}
hwire metal1 $xgc [expr {$xs0 + 8 * $spitch}] $bus(gc) 0.3
hwire metal2 [expr {$xs0 + 4 * $spitch - 0.15}] [expr {$xnr + 0.15}] $bus(nr) 0.3

# xnt between the top vss rail and the nwell, sources down to the rail, drain in the middle
set ynt [expr {$rail(s2) + 1.9}]
set xnt 12.0
place $ntail xnt $xnt $ynt
foreach x [list [expr {$xnt - $spitch}] [expr {$xnt + $spitch}]] {
    vwire metal1 $x $rail(s2) [expr {$ynt - 0.8}] 0.26
}
rect metal1 [expr {$xnt - $spitch}] [expr {$ynt + 1.045}] [expr {$xnt + $spitch}] [expr {$ynt + 1.345}]

# vpl: xnt's drain and both gate straps on a metal2 riser over the left end strips
via 1 $xnt $ynt
hwire metal2 [expr {$xs0 - 0.15}] $xnt $ynt 0.3
via 1 $xs0 [expr {$yb + 4.195}]
via 1 $xs0 [expr {$ya + 4.195}]
vwire metal2 $xs0 $ynt [expr {$ya + 4.195}] 0.3

# vdd: the upper row's outer source strips down to the middle rail on metal3
foreach x [list [expr {$xs0 + $spitch}] [expr {$xs10 - $spitch}]] {
    stack $x [expr {$ya - 3.775}] 2
    vwire metal3 $x [expr {$ya - 3.775}] $rail(mid) 0.3
    stack $x $rail(mid) 2
}

# gc: both rows' buses down to the cascode gates and the diode's centre strip on metal3
stack $xgc $bus(gc) 2
stack $xgc $bus1(gc) 2
vwire metal3 $xgc $bus(gc) [expr {$ptop1 - 0.4}] 0.3
stack $xgc [expr {$ctop + 0.3}] 2
stack $xgc [expr {$ptop1 - 0.4}] 2

# nr: both rows' buses on metal3, the lower one down to the upper xnrc drain
via 2 $xnr $bus(nr)
via 2 $xnr $bus1(nr)
vwire metal3 $xnr $bus(nr) $bus1(nr) 0.3
vwire metal2 $xnr [expr {$stop(2) - 0.4}] $bus1(nr) 0.3

# vcasp: the mirror cascodes' straps joined on metal4 above the nwell, clear of the pd strap
set xvl [expr {$xpoc + 0.88}]
set xvr [expr {$xpic + 0.88}]
set yvcasp [expr {$wtop + 0.7}]
foreach x [list $xvl $xvr] {
    stack $x [expr {$mtop + 0.25}] 3
    vwire metal4 $x [expr {$mtop + 0.25}] $yvcasp 0.3
}
hwire metal4 $xvl $xvr $yvcasp 0.3

# second nwell, tied under both vdd rails, its middle rail down to the mirror's on metal3
set vright [expr {$xs10 + 1.4}]
rect nwell 0.0 $vbot $vright $vtop
vdd_rail [expr {$xs0 - 0.6}] [expr {$xs10 + 0.6}] $rail(mid)
vdd_rail [expr {$xs0 - 0.6}] [expr {$xs10 + 0.6}] $rail(top)
set xvdd 66.0
stack $xvdd $rail(m) 2
vwire metal3 $xvdd $rail(m) $rail(mid) 0.3
stack $xvdd $rail(mid) 2

# right edge strap joining every vss rail
rect metal1 [expr {$xedge - 0.7}] [expr {$rail(plow) - 0.35}] $xedge [expr {$rail(s2) + 0.35}]

# ports, in the schematic's order
pin iac metal2 18.6 [expr {$yiac1 - 0.15}] 19.0 [expr {$yiac1 + 0.15}]
pin xo metal2 [expr {$xpoc + 0.4}] [expr {$yjoin - 0.15}] [expr {$xpoc + 0.8}] [expr {$yjoin + 0.15}]
pin vcasm metal1 39.8 [expr {$sv(1) - 0.15}] 40.2 [expr {$sv(1) + 0.15}]
pin vcasp metal1 [expr {$xpoc - 2.4}] [expr {$mtop + 0.045}] [expr {$xpoc - 2.0}] [expr {$mtop + 0.345}]
pin iptat metal1 [expr {$xnt - 0.2}] [expr {$ynt + 1.045}] [expr {$xnt + 0.2}] [expr {$ynt + 1.345}]
pin vdd metal1 19.8 [expr {$rail(m) - 0.35}] 20.2 [expr {$rail(m) + 0.35}]
pin vss metal1 39.8 [expr {$rail(p1) - 0.35}] 40.2 [expr {$rail(p1) + 0.35}]

finish line_input
