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

# row of nf fingers on shared diffusion, strip k at x0 + k pitch: strips 0, 1, nf - 1 and nf
# are dummies tied to the rail, the odd strips between go up to the rail as sources, and the
# even strips from 2 are drains that the command drain takes (net, x, strip bottom) in the
# order of pattern; returns where the gate strap along the top takes its gate
proc shared_row {cell name x0 pitch y half nf rail pattern drain} {
    place $cell $name [expr {$x0 + $nf * $pitch / 2.0}] $y
    set ybot [expr {$y - $half - 0.025}]
    set ytop [expr {$y + $half}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x($k) [expr {$x0 + $k * $pitch}]
    }
    set last [expr {$nf - 1}]
    rect metal1 [expr {$x(1) + 0.21}] [expr {$ytop + 0.045}] [expr {$x($last) - 0.21}] [expr {$ytop + 0.345}]
    rect metal1 [expr {$x(0) - 0.13}] [expr {$ytop - 0.3}] [expr {$x(1) - 0.03}] $rail
    rect metal1 [expr {$x($last) + 0.03}] [expr {$ytop - 0.3}] [expr {$x($nf) + 0.13}] $rail
    for {set k 3} {$k <= $nf - 3} {incr k 2} {
        via 1 $x($k) [expr {$ytop - 0.4}]
        vwire metal2 $x($k) [expr {$ytop - 0.4}] $rail 0.3
        via 1 $x($k) $rail
    }
    set k 2
    foreach net $pattern {
        {*}$drain $net $x($k) $ybot
        incr k 2
    }
    return [list [expr {$x(1) + 0.6}] [expr {$ytop + 0.195}]]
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
