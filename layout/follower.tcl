# draws the follower cell and writes build/layout/follower.gds
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/follower.tcl

source layout/procs.tcl

set nsink [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 2 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set ncas [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 1 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set psource [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 2 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set pclamp [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 1 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]

# the generator stops at 30 um a side unless its limits are raised
set mim [magic::gencell_makecell sg13g2::cap_cmim w 37.35 l 37.35 wmax 40 lmax 40]

load follower

# via stack from metal1 to metal5; procs.tcl stops at metal4
proc stack5 {x y} {
    stack $x $y 3
    pad metal4 $x $y 0.4
    pad metal5 $x $y 0.4
    pad via4 $x $y 0.2
}

# floorplan
# one row under the mim: sink pair, npn, clamp and source, each pmos in its own well
set xns -8.2
set xnsc -4.9
set xpc 5.4
set xpf 10.7
set rail -6.3
set gate 5.125
set mx 1.6
set my 11.875

place npn13G2 xqf 0 0
place $nsink xns $xns 0
place $ncas xnsc $xnsc 0
place $pclamp xpc $xpc 0
place $psource xpf $xpf 0
place $mim xcc $mx $my

# sink pair: sn at the foot, vss strip down to the rail
vwire metal1 [expr {$xns + 1.19}] -5.4 -5.0 0.3
vwire metal1 [expr {$xnsc - 0.69}] -5.4 -5.0 0.3
hwire metal1 [expr {$xns + 1.04}] [expr {$xnsc - 0.54}] -5.4 0.3
vwire metal1 [expr {$xns - 1.19}] $rail -5.0 0.3

# xb from the emitter to the cascode drain
via 1 [expr {$xnsc + 0.69}] 0
hwire metal2 [expr {$xnsc + 0.69}] -0.5 0 0.3

# cf from the collector to the clamp source and the source drain
hwire metal1 0.9 [expr {$xpc - 0.69}] 1.13 0.24
via 1 [expr {$xpc - 0.69}] 2.5
via 1 [expr {$xpf - 1.19}] 2.5
hwire metal2 [expr {$xpc - 0.69}] [expr {$xpf - 1.19}] 2.5 0.3

# clamp gate up to xb on metal3, from the emitter strap
via 2 -1.0 0
vwire metal3 -1.0 0 $gate 0.3
hwire metal3 -1.0 $xpc $gate 0.3
stack $xpc $gate 2

# clamp drain down to the rail
vwire metal1 [expr {$xpc + 0.69}] $rail -5.0 0.3

# xo from the base out beside the emitter, down past the plate edge and up to the top plate
hwire metal1 0.9 [expr {$mx + 0.15}] -1.14 0.24
via 1 $mx -1.14
vwire metal2 $mx -1.14 -8.4 0.3
stack5 $mx -8.4
pad via5 $mx -8.4 0.62
pad metal6 $mx -8.4 1.64
vwire metal6 $mx -8.4 [expr {$my - 18.0}] 1.64

# vss rail with its substrate tie, and the bottom plate down to it
hwire metal1 [expr {$xns - 1.34}] [expr {$xpc + 0.84}] $rail 0.6
box values [expr {$xns - 1.2}]um [expr {$rail - 0.15}]um [expr {$xpc + 0.6}]um [expr {$rail + 0.15}]um
sg13g2::subconn_draw
stack5 -2.5 $rail

# well ties along the top of each pmos: cf for the clamp, vdd for the source
rect nwell [expr {$xpc - 1.46}] 0 [expr {$xpc + 1.46}] 7.3
rect nwell [expr {$xpf - 1.96}] 0 [expr {$xpf + 1.96}] 7.3
foreach {x half} [list $xpc 0.75 $xpf 1.25] {
    rect hvnsd [expr {$x - $half - 0.07}] 6.18 [expr {$x + $half + 0.07}] 6.62
    rect hvnsc [expr {$x - $half}] 6.25 [expr {$x + $half}] 6.55
    rect metal1 [expr {$x - $half - 0.05}] 6.2 [expr {$x + $half + 0.05}] 6.6
}
vwire metal2 [expr {$xpc - 0.69}] 2.5 6.4 0.3
via 1 [expr {$xpc - 0.69}] 6.4
via 1 [expr {$xpf + 1.19}] 4.4
vwire metal2 [expr {$xpf + 1.19}] 4.4 6.4 0.3
via 1 [expr {$xpf + 1.19}] 6.4

# gate pads for the ports
foreach x [list $xns $xnsc $xpc $xpf] {
    rect metal1 [expr {$x - 0.3}] 5.045 [expr {$x + 0.3}] 5.205
}

# ports, in the schematic's order
pin xo metal2 [expr {$mx - 0.15}] -4.0 [expr {$mx + 0.15}] -3.6
pin xb metal2 -2.0 -0.15 -1.6 0.15
pin vbn metal1 [expr {$xns - 0.3}] 5.045 [expr {$xns + 0.3}] 5.205
pin vbp metal1 [expr {$xpf - 0.3}] 5.045 [expr {$xpf + 0.3}] 5.205
pin vcasm metal1 [expr {$xnsc - 0.3}] 5.045 [expr {$xnsc + 0.3}] 5.205
pin vdd metal1 [expr {$xpf - 0.2}] 6.2 [expr {$xpf + 0.2}] 6.6
pin vss metal1 -6.0 [expr {$rail - 0.3}] -5.6 [expr {$rail + 0.3}]

finish follower
