source layout/procs.tcl

# the mirror pair is one 18-finger row, whose end fingers are dummies on vdd
set prow [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 2 nf 18 viagate 0 botc 0 conn_gates 0 viasrc 0 viadrn 0]
set pcas [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 0.5 nf 2 viagate 0 botc 0 conn_gates 1 viasrc 0 viadrn 0]
set nsink [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 4 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set ncas [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 1 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]

load output_mirror

# floorplan
# pmos row centred on the origin, cascodes xpco and xpci to its left, nmos sinks below
set pitch 2.38
set x0 [expr {-9 * $pitch}]
set xci -23.6
set xco -26.66
set yn -10.0
set bus(pi) -5.6
set bus(po) -6.3
set rail 6.45

place $prow xpt 0 0
place $pcas xpci $xci 0
place $pcas xpco $xco 0

proc strip {k} {
    global x0 pitch
    return [expr {$x0 + $k * $pitch}]
}

# gates on in, a strap over the 16 inner fingers
rect metal1 [expr {[strip 1] + 0.21}] 5.045 [expr {[strip 17] - 0.21}] 5.345

# dummies: both strips and the gate of each end finger on vdd
rect metal1 [expr {[strip 0] - 0.13}] 4.7 [expr {[strip 1] - 0.03}] $rail
rect metal1 [expr {[strip 17] + 0.03}] 4.7 [expr {[strip 18] + 0.13}] $rail

# sources up to the rail, drains A B B A A B B A down to the buses (A = pi, B = po)
foreach k {3 5 7 9 11 13 15} {
    set x [strip $k]
    via 1 $x 4.5
    vwire metal2 $x 4.5 $rail 0.3
    via 1 $x $rail
}
foreach k {2 4 6 8 10 12 14 16} net {pi po po pi pi po po pi} {
    set x [strip $k]
    if {$net eq "pi"} {
        vwire metal1 $x -4.9 $bus(pi) 0.26
    } else {
        via 1 $x -4.75
        vwire metal2 $x -4.75 $bus(po) 0.3
    }
}

# cascodes: sources pi and po on the outer strips, drains in and out in the middle
foreach x [list [expr {$xci - 0.88}] [expr {$xci + 0.88}]] {
    vwire metal1 $x -4.9 $bus(pi) 0.26
}
foreach x [list [expr {$xco - 0.88}] [expr {$xco + 0.88}]] {
    via 1 $x -4.75
    vwire metal2 $x -4.75 $bus(po) 0.3
}
hwire metal1 [expr {$xci - 1.01}] [strip 16] $bus(pi) 0.3
hwire metal2 [expr {$xco - 1.03}] [expr {[strip 14] + 0.15}] $bus(po) 0.3

# vcasp joins both cascode gates
rect metal1 [expr {$xco - 0.88}] 5.045 [expr {$xci + 0.88}] 5.345

# in: xpci drain over the dummy to the gate strap on metal2
set xin [expr {[strip 1] + 0.6}]
via 1 $xci 4.5
vwire metal2 $xci 4.5 5.345 0.3
hwire metal2 $xci $xin 5.195 0.3
via 1 $xin 5.195

# out: xpco drain down past the buses
vwire metal1 $xco -4.9 -7.0 0.26
pad metal1 $xco -6.85 0.3

# nmos sinks in one row: xnsic xnsi xnso xnsoc
# strips from left: in nsi | nsi vss | vss nso | nso po
set xnsic [expr {$xci + 0.69}]
set xnsi [expr {$xnsic + 0.69 + 1.22 + 2.19}]
set xnso [expr {$xnsi + 2.19 + 1.22 + 2.19}]
set xnsoc [expr {$xnso + 2.19 + 1.22 + 0.69}]
place $ncas xnsic $xnsic $yn
place $nsink xnsi $xnsi $yn
place $nsink xnso $xnso $yn
place $ncas xnsoc $xnsoc $yn

set sbot [expr {$yn - 2.025}]
rect metal1 [expr {$xnsic + 0.56}] [expr {$sbot - 0.3}] [expr {$xnsi - 2.06}] [expr {$sbot + 0.1}]
rect metal1 [expr {$xnso + 2.06}] [expr {$sbot - 0.3}] [expr {$xnsoc - 0.56}] [expr {$sbot + 0.1}]
rect metal1 [expr {$xnsi + 2.06}] [expr {$yn - 3.15}] [expr {$xnso - 2.06}] [expr {$sbot + 0.1}]

# in: xnsic drain up to the xpci drain on metal3
stack $xci [expr {$yn + 1.4}] 2
stack $xci -4.7 2
vwire metal3 $xci [expr {$yn + 1.4}] -4.7 0.3

# po: xnsoc drain up to its bus
set xpo [expr {$xnsoc + 0.69}]
via 1 $xpo [expr {$yn + 1.4}]
vwire metal2 $xpo [expr {$yn + 1.4}] $bus(po) 0.3

# vbn joins the sink gates, vcasm runs above it to both sink cascodes
set gy [expr {$yn + 2.045}]
rect metal1 [expr {$xnsi - 1.98}] $gy [expr {$xnso + 1.98}] [expr {$gy + 0.3}]
set cy [expr {$yn + 2.9}]
vwire metal1 $xnsic $gy $cy 0.3
vwire metal1 $xnsoc $gy $cy 0.3
hwire metal1 [expr {$xnsic - 0.15}] [expr {$xnsoc + 0.15}] $cy 0.3

# substrate tie under the sinks
box values [expr {$xci - 1.0}]um [expr {$yn - 3.3}]um [expr {$xpo + 1.0}]um [expr {$yn - 3.0}]um
sg13g2::subconn_draw

# one nwell, its tie under the vdd rail
set wx1 [expr {$xco - 1.95}]
set wx2 [expr {[strip 18] + 0.9}]
rect nwell $wx1 -6.0 $wx2 7.3
rect hvnsd [expr {$wx1 + 0.8}] [expr {$rail - 0.22}] [expr {$wx2 - 0.8}] [expr {$rail + 0.22}]
rect hvnsc [expr {$wx1 + 0.87}] [expr {$rail - 0.15}] [expr {$wx2 - 0.87}] [expr {$rail + 0.15}]
rect metal1 [expr {$wx1 + 0.6}] [expr {$rail - 0.35}] [expr {$wx2 - 0.6}] [expr {$rail + 0.35}]

# ports, in the schematic's order
pin in metal2 [expr {$xci + 1.5}] 5.045 [expr {$xci + 1.9}] 5.345
pin out metal1 [expr {$xco - 0.13}] -7.0 [expr {$xco + 0.13}] -6.7
pin vcasp metal1 [expr {$xco + 0.3}] 5.045 [expr {$xco + 0.7}] 5.345
pin vbn metal1 [expr {$xnsi + 2.4}] $gy [expr {$xnsi + 2.8}] [expr {$gy + 0.3}]
pin vcasm metal1 [expr {$xnsi - 0.2}] [expr {$cy - 0.15}] [expr {$xnsi + 0.2}] [expr {$cy + 0.15}]
pin vdd metal1 -0.2 [expr {$rail - 0.35}] 0.2 [expr {$rail + 0.35}]
pin vss metal1 [expr {$xnsi + 2.3}] [expr {$yn - 3.0}] [expr {$xnsi + 2.7}] [expr {$yn - 2.7}]

finish output_mirror
