source layout/procs.tcl

# each mirror pair is one row of shared-diffusion fingers, whose end fingers are dummies on vss
set frow [magic::gencell_makecell sg13g2::sg13_hv_nmos w 7.5 l 3 nf 34 viagate 0 botc 0 conn_gates 0 viasrc 0 viadrn 0]
set crow [magic::gencell_makecell sg13g2::sg13_hv_nmos w 3.75 l 3 nf 36 viagate 0 botc 0 conn_gates 0 viasrc 0 viadrn 0]
set bunit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 5 l 4 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set fcas [magic::gencell_makecell sg13g2::sg13_hv_nmos w 5 l 1 nf 8 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set cicas [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2.5 l 1 nf 8 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set cocas [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2.5 l 1 nf 9 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set bcas [magic::gencell_makecell sg13g2::sg13_hv_nmos w 5 l 1 nf 2 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]

load input_mirror

# floorplan
# rows from the top: I_FF pair, i_COMP pair, I_B triple, each with its cascodes at the left end
# and a vss rail with the substrate tie above it; drains run down to buses under the row
set xv 20.0
set xrow 27.0
set xright 150.5
set pitch 3.38
set cpitch 1.38

set h(f) 3.75
set h(c) 1.875
set h(b) 2.5
set y(f) 0.0
set y(c) [expr {$y(f) - $h(f) - 3.9 - $h(c)}]
set y(b) [expr {$y(c) - $h(c) - 3.9 - $h(b)}]
foreach row {f c b} {
    set rail($row) [expr {$y($row) + $h($row) + 1.6}]
}

# bus level of each drain net: 1 is metal1, 2 metal2, 3 metal3
array set level {nfi 1 nfo 2 nci 1 nco 2 nbi 1 nb2 2 nb3 3}
array set netrow {nfi f nfo f nci c nco c nbi b nb2 b nb3 b}

proc busy {net} {
    global level netrow y h
    set row $netrow($net)
    return [expr {$y($row) - $h($row) - 0.6 - 0.7 * ($level($net) - 1)}]
}

# a drain or source strip at x, bottom at ybot, down to the bus of net
proc tobus {net x ybot} {
    set target [busy $net]
    switch $::level($net) {
        1 {
            vwire metal1 $x [expr {$ybot + 0.1}] $target 0.26
        }
        2 {
            via 1 $x [expr {$ybot + 0.25}]
            vwire metal2 $x [expr {$ybot + 0.25}] $target 0.3
        }
        3 {
            stack $x [expr {$ybot + 0.25}] 2
            vwire metal3 $x [expr {$ybot + 0.25}] $target 0.3
        }
    }
}

proc rail {row} {
    global rail xright
    set yr $rail($row)
    box values 0.7um [expr {$yr - 0.15}]um [expr {$xright - 0.2}]um [expr {$yr + 0.15}]um
    sg13g2::subconn_draw
    rect metal1 0.5 [expr {$yr - 0.35}] $xright [expr {$yr + 0.35}]
}

# cascode of nf fingers centred at xc, bottoms level with its row: sources on the even strips
# down to the bus, drains on the odd strips up to a metal2 join above the gate
proc cascode {cell name row xc half nf source} {
    global h y cpitch
    set yc [expr {$y($row) - $h($row) + $half}]
    place $cell $name $xc $yc
    set ybot [expr {$yc - $half - 0.025}]
    set yjoin [expr {$yc + $half + 0.95}]
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xc + ($k - $nf / 2.0) * $cpitch}]
        if {$k % 2 == 0} {
            tobus $source $x $ybot
        } else {
            via 1 $x [expr {$yc + $half - 0.4}]
            vwire metal2 $x [expr {$yc + $half - 0.4}] $yjoin 0.3
            lappend drains $x
        }
    }
    set left [expr {$xc - $nf / 2.0 * $cpitch}]
    set right [expr {$xc + $nf / 2.0 * $cpitch}]
    return [list $yjoin [lindex $drains 0] [lindex $drains end] $left $right [expr {$yc + $half + 0.045}]]
}

# I_FF pair: drain strips A B B A four times (A = nfi, B = nfo)
set fgate [shared_row $frow xnf $xrow $pitch $y(f) $h(f) 34 $rail(f) [lrepeat 4 nfi nfo nfo nfi] tobus]
set fo [cascode $fcas xnfoc f [expr {$xv - 8 * $cpitch - 1.0}] 2.5 8 nfo]
set fi [cascode $fcas xnfic f $xv 2.5 8 nfi]

# i_COMP pair: drain strips O C O ... O (O = nco, nine strips, C = nci, eight)
set cpattern [concat [lrepeat 8 nco nci] nco]
set cgate [shared_row $crow xnc $xrow $pitch $y(c) $h(c) 36 $rail(c) $cpattern tobus]
set co [cascode $cocas xncoc c [expr {$xv - 4 * $cpitch - 1.0 - 4.5 * $cpitch}] 1.25 9 nco]
set ci [cascode $cicas xncic c $xv 1.25 8 nci]

# I_B triple: single fingers b2 b3 bi bi b3 b2 between two dummies, drains facing outwards
set upitch 5.38
set u0 [expr {$xv + 2 * $cpitch + 1.24 + 2.19}]
set ytop [expr {$y(b) + $h(b)}]
set ybot [expr {$y(b) - $h(b) - 0.025}]
foreach k {0 1 2 3 4 5 6 7} net {- nb2 nb3 nbi nbi nb3 nb2 -} {
    set ux [expr {$u0 + $k * $upitch}]
    place $bunit xnbu$k $ux $y(b)
    if {$net eq "-"} {
        rect metal1 [expr {$ux - 2.32}] [expr {$ytop - 0.3}] [expr {$ux + 2.32}] $rail(b)
        continue
    }
    set side [expr {$k <= 3 ? -1 : 1}]
    set drain [expr {$ux + $side * 2.19}]
    set source [expr {$ux - $side * 2.19}]
    tobus $net $drain $ybot
    via 1 $source [expr {$ytop - 0.4}]
    vwire metal2 $source [expr {$ytop - 0.4}] $rail(b) 0.3
    via 1 $source $rail(b)
}
set u1 [expr {$u0 + $upitch}]
set u6 [expr {$u0 + 6 * $upitch}]
rect metal1 [expr {$u1 - 1.98}] [expr {$ytop + 0.045}] [expr {$u6 + 1.98}] [expr {$ytop + 0.345}]
set bgate [list [expr {$u1 - 1.6}] [expr {$ytop + 0.195}]]

set bi [cascode $bcas xnbic b [expr {$xv + $cpitch}] 2.5 2 nbi]
set b3 [cascode $bcas xnb3c b [expr {$xv - 1.0 - $cpitch}] 2.5 2 nb3]
set b2 [cascode $bcas xnb2c b [expr {$xv - 2.0 - 3 * $cpitch}] 2.5 2 nb2]

# buses, each from its cascode's first strip to its last drain strip in the row
proc lastx {row net pattern} {
    global xrow pitch
    set last 0
    set k 2
    foreach entry $pattern {
        if {$entry eq $net} {
            set last [expr {$xrow + $k * $pitch}]
        }
        incr k 2
    }
    return $last
}
set fpattern [lrepeat 4 nfi nfo nfo nfi]
hwire metal1 [lindex $fi 3] [lastx f nfi $fpattern] [busy nfi] 0.3
hwire metal2 [expr {[lindex $fo 3] - 0.15}] [expr {[lastx f nfo $fpattern] + 0.15}] [busy nfo] 0.3
hwire metal1 [lindex $ci 3] [lastx c nci $cpattern] [busy nci] 0.3
hwire metal2 [expr {[lindex $co 3] - 0.15}] [expr {[lastx c nco $cpattern] + 0.15}] [busy nco] 0.3
hwire metal1 [lindex $bi 3] [expr {$u0 + 4 * $upitch + 2.19}] [busy nbi] 0.3
hwire metal2 [expr {[lindex $b2 3] - 0.15}] [expr {$u6 + 2.19 + 0.15}] [busy nb2] 0.3
hwire metal3 [expr {[lindex $b3 3] - 0.15}] [expr {$u0 + 5 * $upitch + 2.19 + 0.15}] [busy nb3] 0.3

# cascode drains: tail1, tail2 and tail3 stay at the left, the input cascodes join their gate straps
proc tie_drains {cas} {
    hwire metal2 [expr {[lindex $cas 1] - 0.15}] [expr {[lindex $cas 2] + 0.15}] [lindex $cas 0] 0.3
}
proc feed {cas gate} {
    lassign $gate xg yg
    hwire metal2 [expr {[lindex $cas 1] - 0.15}] [expr {$xg + 0.15}] [lindex $cas 0] 0.3
    vwire metal2 $xg [lindex $cas 0] $yg 0.3
    via 1 $xg $yg
}
tie_drains $fo
feed $fi $fgate
feed $ci $cgate
feed $bi $bgate
tie_drains $b3

# tail2: xncoc drains down to xnb2c on metal3
set xt2 [lindex $b2 1]
hwire metal2 [expr {[lindex $co 1] - 0.15}] [expr {$xt2 + 0.15}] [lindex $co 0] 0.3
via 2 $xt2 [lindex $co 0]
via 2 $xt2 [lindex $b2 0]
vwire metal3 $xt2 [lindex $co 0] [lindex $b2 0] 0.3

# vcasm: each row's cascode gates joined on metal1, the rows on metal3
foreach first [list $fo $co $b2] last [list $fi $ci $bi] {
    set yg [lindex $first 5]
    rect metal1 [lindex $first 3] $yg [lindex $last 4] [expr {$yg + 0.3}]
    stack $xv [expr {$yg + 0.25}] 2
}
vwire metal3 $xv [expr {[lindex $fi 5] + 0.25}] [expr {[lindex $bi 5] + 0.25}] 0.3

# vss rails with the substrate ties, joined at the right end
foreach row {f c b} {
    rail $row
}
rect metal1 [expr {$xright - 0.7}] [expr {$rail(b) - 0.35}] $xright [expr {$rail(f) + 0.35}]

# ports, in the schematic's order
proc portbox {name layer x yc} {
    pin $name $layer [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
}
portbox iff metal2 [expr {[lindex $fgate 0] - 1.0}] [lindex $fi 0]
portbox ib metal2 [expr {[lindex $bgate 0] - 0.6}] [lindex $bi 0]
portbox icomp metal2 [expr {[lindex $cgate 0] - 1.0}] [lindex $ci 0]
portbox tail1 metal2 [lindex $fo 1] [lindex $fo 0]
portbox tail2 metal2 [lindex $co 1] [lindex $co 0]
portbox tail3 metal2 [lindex $b3 1] [lindex $b3 0]
portbox vcasm metal3 $xv [expr {[lindex $ci 5] + 0.25}]
portbox vss metal1 [expr {$xright - 0.35}] $y(c)

finish input_mirror
