# draws the trim resistor row and writes build/layout/trim_resistors.gds
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/trim_resistors.tcl

source layout/procs.tcl

set short [magic::gencell_makecell sg13g2::rppd w 2 l 15.3 guard 0 bar 0]
set long [magic::gencell_makecell sg13g2::rppd w 2 l 30.6 guard 0 bar 0]

load trim_resistors

# one row at a 3 um pitch, dummy t21 pair t32 pair dummy, every top end level
# head is the centre of an end's metal1, 0.24 um beyond the body
set pitch 3.0
set top [expr {30.6 / 2 + 0.24}]
set row {xdl short xr1 short xr2 short xr3 long xrd long xdr long}

set x 0.0
foreach {name size} $row {
    set length [expr {$size eq "short" ? 15.3 : 30.6}]
    set y [expr {$top - $length / 2 - 0.24}]
    place [set $size] $name $x $y
    set head($name) [list $x [expr {$y - $length / 2 - 0.24}]]
    set x [expr {$x + $pitch}]
}

# the row's pSD
extblock -1.18 [expr {-$top - 0.37}] [expr {$x - $pitch + 1.18}] [expr {$top + 0.37}]

# vref joins the four top ends
rect metal1 2.02 [expr {$top - 0.145}] 12.98 [expr {$top + 0.3}]

# dummies shorted end to end over their bodies and tied to the substrate
foreach name {xdl xdr} {
    lassign $head($name) x bottom
    rect metal1 [expr {$x - 0.98}] [expr {$bottom - 0.145}] [expr {$x + 0.98}] [expr {$top + 0.145}]
}
hwire metal1 -2.5 0.0 5.0 0.6
hwire metal1 15.0 17.5 -5.0 0.6

# substrate ties left, right and below
set low [expr {-$top - 1.0}]
box values -2.65um ${low}um -2.35um [expr {$top + 0.6}]um
sg13g2::subconn_draw
box values 17.35um ${low}um 17.65um [expr {$top + 0.6}]um
sg13g2::subconn_draw
box values -2.65um [expr {$low - 0.3}]um 17.65um ${low}um
sg13g2::subconn_draw

# ports, in the schematic's order
pin vref metal1 7.3 [expr {$top - 0.145}] 7.7 [expr {$top + 0.3}]
foreach name {xr1 xr2 xr3 xrd} net {ref1 ref2 ref3 dump32} {
    lassign $head($name) x y
    pin $net metal1 [expr {$x - 0.2}] [expr {$y - 0.145}] [expr {$x + 0.2}] [expr {$y + 0.145}]
}
pin vss metal1 7.3 [expr {$low - 0.3}] 7.7 $low

finish trim_resistors
