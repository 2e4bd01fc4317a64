# ----------------------------------------------------------------------
# make_cases.tcl    Writes the wave file cases for measure.test
# ----------------------------------------------------------------------

set folder [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set folder [lindex $argv 0]
}

# Rows are laid out as ngspice wrdata writes them
proc row {args} {
    return "[join [lmap value $args {format "% .10e" $value}] { }] "
}

proc write_case {name rows {ending \n}} {
    set chan [open [file join $::folder $name] w]
    fconfigure $chan -translation lf
    if {[llength $rows]} {
        puts -nonewline $chan [join $rows \n]$ending
    }
    close $chan
}

# Differential pair of a 20 MHz sine, 1 ns steps
proc pair_rows {count} {
    set pi [expr {acos(-1)}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * 1e-9}]
        set s [expr {0.5 * sin(2 * $pi * 20e6 * $t - 1.0)}]
        lappend rows [row $t [expr {0.9 + $s}] $t [expr {0.9 - $s}]]
    }
    return $rows
}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

write_case empty.txt {}
write_case short.txt [pair_rows 2]
write_case truncated.txt [pair_rows 150]

# Word in a number, and a failed point written as nan
set rows [pair_rows 8]
set words [lindex $rows 4]
lset words 1 [string replace [lindex $words 1] 4 4 x]
write_case garbled.txt [lreplace $rows 4 4 " [join $words {  }] "]

set rows [pair_rows 8]
set words [lindex $rows 5]
lset words 3 nan
write_case nan.txt [lreplace $rows 5 5 " [join $words {  }] "]

# Last line cut in its third column, as a killed run leaves it
set rows [pair_rows 8]
lset rows end [string range [lindex $rows end] 0 40]
write_case cut.txt $rows {}

# Time order
set rows [pair_rows 8]
write_case decreasing.txt [lreplace $rows 4 5 [lindex $rows 5] [lindex $rows 4]]

set rows [pair_rows 8]
write_case repeated.txt [linsert $rows 3 [lindex $rows 3]]
