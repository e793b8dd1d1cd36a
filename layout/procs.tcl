# paint helpers, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc pad {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {level x y {size 0.3}} {
    set lower [dict get {1 metal1 2 metal2 3 metal3} $level]
    set upper [dict get {1 metal2 2 metal3 3 metal4} $level]
    pad $lower $x $y $size
    pad $upper $x $y $size
    pad via$level $x $y 0.2
}

# via stack from metal1 up to metal(top + 1)
# its pads are 0.4 um square, because a lone 0.3 um pad is under the minimum metal area
proc stack {x y top} {
    for {set level 1} {$level <= $top} {incr level} {
        via $level $x $y 0.4
    }
}

proc place {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

# well tie along y from x1 to x2, under a rail
proc welltie {x1 x2 y} {
    rect hvnsd [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
    rect hvnsc $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

file mkdir build/layout

# magic writes rppd without EXTBlock (111/0), so a mask hint over the resistors puts it back
# a second box in the same hint came out as garbage in magic 8.3.629, so a cell has one
proc extblock {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    units internal
    property MASKHINTS_EXTBLOCK [join [box values] " "]
    units microns
}

# kit npn and mos generators
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# writes the top cell to build/layout/NAME.gds and leaves magic
proc finish {name} {
    select top cell
    puts "$name bbox: [box values]"
    gds write build/layout/$name.gds
    quit -noprompt
}
