#!/usr/bin/env tclsh
# copies an extracted netlist with selft=0 on every npn13G2, as the schematic has it
# the extraction drops instance parameters other than the sizes, which leaves the kit's
# default selft=1 and with it the thermal node that stalls the transients at zero current

lassign $argv source target
if {$source eq "" || $target eq ""} {
    puts stderr "usage: selft.tcl EXTRACTED.spice OUT.spice"
    exit 2
}
if {[catch {open $source} file]} {
    puts stderr "selft.tcl: cannot read $source"
    exit 2
}
set lines [split [read $file] "\n"]
close $file

set count 0
set out {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase x* [lindex $words 0]] && [string tolower [lindex $words 5]] eq "npn13g2"} {
        if {[regexp -nocase {selft=} $line]} {
            puts stderr "selft.tcl: $source already sets selft: $line"
            exit 1
        }
        append line " selft=0"
        incr count
    }
    lappend out $line
}
if {$count == 0} {
    puts stderr "selft.tcl: no npn13G2 instance in $source"
    exit 1
}

set file [open $target w]
puts -nonewline $file [join $out "\n"]
close $file
puts "selft.tcl: selft=0 on $count npn13G2 in $target"
