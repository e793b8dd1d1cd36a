#!/usr/bin/env tclsh
# prints the sign-off corner for a process and a temperature, read from the locked corners

lassign $argv limits process temp

set file [open $limits]
set text [read $file]
close $file

set corners {}
foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
    set start [lindex $block 1]
    set rest [string range $text $start end]
    set next [string first "\n\[" $rest 2]
    if {$next > 0} {set rest [string range $rest 0 $next]}
    regexp {name = "([^"]+)"} $rest -> name
    regexp {process = "([^"]+)"} $rest -> corner_process
    regexp {temp = (-?[0-9.]+)} $rest -> corner_temp
    lappend corners [list $name $corner_process $corner_temp]
}

set listing [join [lmap corner $corners {format "%s (%s, %s C)" {*}$corner}] ", "]
foreach corner $corners {
    lassign $corner name corner_process corner_temp
    if {$process eq $corner_process && ($temp eq "" || $temp == $corner_temp)} {
        puts $name
        exit 0
    }
}
puts stderr "no corner with process '$process' at '$temp' C; the corners are $listing"
exit 1
