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

    rect metal1 [expr {$x1c + 0.56}] [expr {$bottom - 0.3}] [expr {$x1 - $reach - 0.06}] [expr {$bottom + 0.1}]
    rect metal1 [expr {$x2 + $reach + 0.06}] [expr {$bottom - 0.3}] [expr {$x2c - 0.56}] [expr {$bottom + 0.1}]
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

# a drain strip down to its bus: the diode side of each pair on metal1, the copy on metal2
proc drain_to_bus {net x ybot} {
    global bus
    if {$net in {ni pi}} {
        vwire metal1 $x [expr {$ybot + 0.1}] $bus($net) 0.26
    } else {
        via 1 $x [expr {$ybot + 0.25}]
        vwire metal2 $x [expr {$ybot + 0.25}] $bus($net) 0.3
    }
}

set prow [magic::gencell_makecell sg13g2::sg13_hv_nmos w 25 l 1.35 nf 26 viagate 0 botc 0 conn_gates 0 viasrc 0 viadrn 0]
set ncas [magic::gencell_makecell sg13g2::sg13_hv_nmos w 20 l 2 nf 2 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set ndiode [magic::gencell_makecell sg13g2::sg13_hv_nmos w 25 l 1 nf 8 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set mrow [magic::gencell_makecell sg13g2::sg13_hv_pmos w 20 l 1 nf 14 viagate 0 botc 0 conn_gates 0 viasrc 0 viadrn 0]
set pcas [magic::gencell_makecell sg13g2::sg13_hv_pmos w 20 l 0.5 nf 3 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set psrc [magic::gencell_makecell sg13g2::sg13_hv_pmos w 16 l 16 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set psrcc [magic::gencell_makecell sg13g2::sg13_hv_pmos w 16 l 1 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set nmir [magic::gencell_makecell sg13g2::sg13_hv_nmos w 8 l 32 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set nmirc [magic::gencell_makecell sg13g2::sg13_hv_nmos w 8 l 1 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]

load line_input

# floorplan
# bottom: pin pair row with xnoc, xnd and xnic at its left end, vss rails above and below
# middle, in one nwell: pmos mirror row with xpoc and xpic at its left end, then the standing
# current sources; top: the nmos standing current mirror
set yp 0.0
set ym 29.0
set ys [expr {$ym + 18.0}]
set xedge 77.2
set rail(plow) -15.0
set rail(p) 14.1
set rail(m) [expr {$ym + 11.6}]
set rail(s) [expr {$ys + 6.2}]

# pin pair: 26 fingers of 1.73 um pitch, drain strips A B B A three times (A = ni, B = no)
set xp0 25.5
set ppitch 1.73
for {set k 0} {$k <= 26} {incr k} {
    set xp($k) [expr {$xp0 + $k * $ppitch}]
}
set ptop [expr {$yp + 12.5}]
set pbot [expr {$yp - 12.525}]
set bus(ni) [expr {$yp - 13.1}]
set bus(no) [expr {$yp - 13.8}]
shared_row $prow xnp $xp0 $ppitch $yp 12.5 26 $rail(p) \
    {ni no no ni ni no no ni ni no no ni} drain_to_bus

# cascodes xnoc and xnic (sources outside, drain in the middle) and the gc diode xnd
# between them, whose even strips are gc and odd strips iac
set xnoc 3.38
set xnd 12.48
set xnic 21.58
set yc [expr {$yp - 2.5}]
place $ncas xnoc $xnoc $yc
place $ndiode xnd $xnd $yp
place $ncas xnic $xnic $yc
set ctop [expr {$yc + 10.0}]

foreach x [list [expr {$xnoc - 2.38}] [expr {$xnoc + 2.38}]] {
    via 1 $x [expr {$pbot + 0.25}]
    vwire metal2 $x [expr {$pbot + 0.25}] $bus(no) 0.3
}
foreach x [list [expr {$xnic - 2.38}] [expr {$xnic + 2.38}]] {
    vwire metal1 $x [expr {$pbot + 0.1}] $bus(ni) 0.26
}
hwire metal1 [expr {$xnic - 2.38}] $xp(24) $bus(ni) 0.3
hwire metal2 [expr {$xnoc - 2.53}] [expr {$xp(22) + 0.15}] $bus(no) 0.3

# gc: the diode's gate and drain strips, both cascode gates beside it
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$xnd + ($k - 4) * 1.38}]
    if {$k % 2 == 0} {
        vwire metal1 $x [expr {$ptop - 0.3}] [expr {$ptop + 0.205}] 0.26
    } else {
        via 1 $x [expr {$ptop - 0.4}]
        vwire metal2 $x [expr {$ptop - 0.4}] 13.2 0.3
    }
}
rect metal1 [expr {$xnoc - 2.38}] [expr {$ctop + 0.045}] [expr {$xnd - 5.39}] [expr {$ctop + 0.345}]
rect metal1 [expr {$xnd + 5.39}] [expr {$ctop + 0.045}] [expr {$xnic + 2.38}] [expr {$ctop + 0.345}]

# iac: the diode's sources and the xnic drain to the pin pair's gate strap on metal2
via 1 $xnic [expr {$ctop - 0.4}]
vwire metal2 $xnic [expr {$ctop - 0.4}] 13.2 0.3
set xiac [expr {$xp(1) + 0.6}]
hwire metal2 [expr {$xnd - 4.29}] [expr {$xiac + 0.15}] 13.2 0.3
vwire metal2 $xiac 13.2 [expr {$ptop + 0.195}] 0.3
via 1 $xiac [expr {$ptop + 0.195}]

# pmos mirror row: 14 fingers, drain strips A B B A A B (A = pi, B = po), pd gate strap
set xm0 9.2
set mpitch 1.38
for {set k 0} {$k <= 14} {incr k} {
    set xm($k) [expr {$xm0 + $k * $mpitch}]
}
set mtop [expr {$ym + 10.0}]
set mbot [expr {$ym - 10.025}]
set bus(pi) [expr {$ym - 10.6}]
set bus(po) [expr {$ym - 11.3}]
shared_row $mrow xmp $xm0 $mpitch $ym 10.0 14 $rail(m) {pi po po pi pi po} drain_to_bus

# xpoc and xpic: sources on strips 0 and 2, drains on 1 and 3
set xpoc 2.82
set xpic 6.66
place $pcas xpoc $xpoc $ym
place $pcas xpic $xpic $ym
set yjoin [expr {$mtop + 0.95}]
foreach cas [list $xpoc $xpic] net {po pi} {
    foreach k {0 1 2 3} {
        set x [expr {$cas + ($k - 1.5) * 0.88}]
        if {$k % 2 == 1} {
            via 1 $x [expr {$mtop - 0.4}]
            vwire metal2 $x [expr {$mtop - 0.4}] $yjoin 0.3
        } elseif {$net eq "pi"} {
            vwire metal1 $x [expr {$mbot + 0.1}] $bus(pi) 0.26
        } else {
            via 1 $x [expr {$mbot + 0.25}]
            vwire metal2 $x [expr {$mbot + 0.25}] $bus(po) 0.3
        }
    }
}
hwire metal1 [expr {$xpic - 1.32}] $xm(10) $bus(pi) 0.3
hwire metal2 [expr {$xpoc - 1.47}] [expr {$xm(12) + 0.15}] $bus(po) 0.3

# pd: the xpic drains to the mirror's gate strap, and down to the xnoc drain on metal3
set xpd [expr {$xm(1) + 0.6}]
hwire metal2 [expr {$xpic - 0.59}] [expr {$xpd + 0.15}] $yjoin 0.3
vwire metal2 $xpd $yjoin [expr {$mtop + 0.195}] 0.3
via 1 $xpd [expr {$mtop + 0.195}]
set xdrop [expr {$xpic - 0.44}]
via 2 $xdrop $yjoin
vwire metal3 $xdrop $yjoin [expr {$ctop - 0.4}] 0.3
hwire metal3 $xnoc $xdrop [expr {$ctop - 0.4}] 0.3
stack $xnoc [expr {$ctop - 0.4}] 2

# xo: the xpoc drains
hwire metal2 [expr {$xpoc - 0.59}] [expr {$xpoc + 1.47}] $yjoin 0.3

# vcasp: both mirror cascodes, carried over the vdd rail on metal3 to the source cascodes
rect metal1 [expr {$xpoc - 1.32}] [expr {$mtop + 0.045}] [expr {$xpic + 1.32}] [expr {$mtop + 0.345}]
set xvp [expr {($xpoc + $xpic) / 2.0}]
stack $xvp [expr {$mtop + 0.25}] 2
vwire metal3 $xvp [expr {$mtop + 0.25}] $rail(m) 0.3

# standing current sources: xps1c xps1 xps2 xps2c, strips gc ps1 | ps1 vdd | vdd ps2 | ps2 nr
set yq [expr {$ym - 2.0}]
set xq1c 30.69
set xq1 40.79
set xq2 58.39
set xq2c 68.49
# vbp joins the source gates, vcasp runs above it to both source cascodes
lassign [quad $psrcc $psrc {xps1c xps1 xps2 xps2c} [list $xq1c $xq1 $xq2 $xq2c] $yq 8.0 16 $rail(m)] \
    qtop qbot qg qv
stack $xq1c $qv 2
vwire metal3 $xq1c $qv $rail(m) 0.3
hwire metal3 [expr {$xvp - 0.15}] [expr {$xq1c + 0.15}] $rail(m) 0.3

# gc: the xps1c drain down and across to the diode's centre strip on metal3
set xgc [expr {$xq1c - 0.69}]
set ygc 15.2
stack $xgc [expr {$qbot + 0.25}] 2
vwire metal3 $xgc [expr {$qbot + 0.25}] $ygc 0.3
hwire metal3 $xnd $xgc $ygc 0.3
vwire metal3 $xnd $ygc [expr {$ptop - 0.05}] 0.3
stack $xnd [expr {$ptop - 0.05}] 2

# nwell, tied under the vdd rail and along its bottom edge
# the bottom tie is needed because the lower ends of the 20 um rows are beyond the reach of
# the top tie, and it reaches vdd through the well alone
set wbot 16.0
rect nwell 0.0 $wbot 70.5 [expr {$rail(m) + 0.9}]
rect metal1 0.8 [expr {$rail(m) - 0.35}] 69.7 [expr {$rail(m) + 0.35}]
foreach yt [list $rail(m) [expr {$wbot + 0.9}]] {
    rect hvnsd 0.8 [expr {$yt - 0.22}] 69.7 [expr {$yt + 0.22}]
    rect hvnsc 0.87 [expr {$yt - 0.15}] 69.63 [expr {$yt + 0.15}]
}
rect metal1 0.8 [expr {$wbot + 0.7}] 69.7 [expr {$wbot + 1.1}]

# nmos standing current mirror: xnsc xns xnr xnrc, strips xo nsb | nsb vss | vss nrb | nrb nr
set xsc 4.83
set xs 22.93
set xr 56.53
set xrc 74.63
# nr joins the mirror gates, vcasm runs above it to both cascodes
lassign [quad $nmirc $nmir {xnsc xns xnr xnrc} [list $xsc $xs $xr $xrc] $ys 4.0 32 $rail(s)] \
    stop sbot sg sv

# nr: the xnrc drain to the gates, and down to the xps2c drain
set xnr [expr {$xrc + 0.69}]
via 1 $xnr [expr {$stop - 0.4}]
vwire metal2 $xnr [expr {$stop - 0.4}] [expr {$sg + 0.15}] 0.3
hwire metal2 [expr {$xr + 15.6}] $xnr [expr {$sg + 0.15}] 0.3
via 1 [expr {$xr + 15.6}] [expr {$sg + 0.15}]
set xnrq [expr {$xq2c + 0.69}]
set ynr [expr {$ym + 13.3}]
via 1 $xnrq [expr {$qtop - 0.4}]
vwire metal2 $xnrq [expr {$qtop - 0.4}] $ynr 0.3
hwire metal2 [expr {$xnrq - 0.15}] [expr {$xnr + 0.15}] $ynr 0.3
vwire metal2 $xnr $ynr [expr {$sbot + 0.25}] 0.3
via 1 $xnr [expr {$sbot + 0.25}]

# xo: the xnsc drain down to the xpoc drains
set xxo [expr {$xsc - 0.69}]
via 1 $xxo [expr {$sbot + 0.25}]
vwire metal2 $xxo [expr {$sbot + 0.25}] $yjoin 0.3

# vss rails with the substrate ties, joined at the right edge
foreach name {plow p s} {
    set yr $rail($name)
    box values 0.7um [expr {$yr - 0.15}]um [expr {$xedge - 0.9}]um [expr {$yr + 0.15}]um
    sg13g2::subconn_draw
    rect metal1 0.5 [expr {$yr - 0.35}] $xedge [expr {$yr + 0.35}]
}
rect metal1 [expr {$xedge - 0.7}] [expr {$rail(plow) - 0.35}] $xedge [expr {$rail(s) + 0.35}]

# ports, in the schematic's order
pin iac metal2 19.8 13.05 20.2 13.35
pin xo metal2 [expr {$xxo - 0.15}] [expr {$ynr - 0.2}] [expr {$xxo + 0.15}] [expr {$ynr + 0.2}]
pin vcasm metal1 39.8 [expr {$sv - 0.15}] 40.2 [expr {$sv + 0.15}]
pin vcasp metal1 49.8 [expr {$qv - 0.15}] 50.2 [expr {$qv + 0.15}]
pin vbp metal1 49.8 $qg 50.2 [expr {$qg + 0.3}]
pin vdd metal1 19.8 [expr {$rail(m) - 0.35}] 20.2 [expr {$rail(m) + 0.35}]
pin vss metal1 39.8 [expr {$rail(p) - 0.35}] 40.2 [expr {$rail(p) + 0.35}]

finish line_input
