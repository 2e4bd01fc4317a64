# ----------------------------------------------------------------------
# cosim_record.test    Tests for the co-simulation record's reading
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set project [file dirname $here]
source [file join $project tools cosim_record.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cosim-record-test-[pid]]
file mkdir $scratch
configure {*}$argv

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# A VCD file of one-bit wires as ngspice writes them, from {time_ns name
# value} events, the first of each name at time 0
proc ngspice_vcd {file names events} {
    set ids {}
    set text "\$date December 21, 2026 10:00:00 \$end\n\$version ngspice 45 \$end\n\$timescale 1 fs \$end\n"
    set index 0
    foreach name $names {
        set id [format %c [expr {33 + $index}]]
        dict set ids $name $id
        append text "\$var wire 1 $id $name \$end\n"
        incr index
    }
    append text "\$enddefinitions \$end\n"
    set now ""
    foreach event [lsort -real -index 0 $events] {
        lassign $event time name value
        set stamp [expr {round($time * 1e6)}]
        if {$stamp ne $now} {
            append text "#$stamp\n"
            set now $stamp
        }
        append text "$value[dict get $ids $name]\n"
    }
    set path [file join $::scratch $file]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# clock edges at 10.5 ns and every 50 ns after, to count edges
proc clock_events {name count} {
    set events [list [list 0 $name 0]]
    for {set k 0} {$k < $count} {incr k} {
        lappend events [list [expr {10.5 + 50 * $k}] $name 1] [list [expr {35.5 + 50 * $k}] $name 0]
    }
    return $events
}

proc edge_ns {index} {
    return [expr {10.5 + 50 * $index}]
}

# bits of a code from the top down, as events at time
proc code_events {prefix time code} {
    set events {}
    foreach bit {5 4 3 2 1 0} {
        lappend events [list $time $prefix$bit [expr {($code >> $bit) & 1}]]
    }
    return $events
}

# A search with the release between edges 20 and 21, code 63 with beat
# periods of 10 cycles, then code 62, whose change gives an extra beat edge
# two cycles after the last one of code 63, a one-cycle dip of the beat, and
# periods of 41 and 50 cycles before the lock at edge 153
proc search_events {} {
    set events [clock_events clk 160]
    lappend events {0 reset 1} {1047.5 reset 0} {0 lock 0} {0 no_lock 0} {0 beat 0}
    lappend events {*}[code_events t 0 0] {*}[code_events t 12 63]
    foreach {rise fall} {22 26 30 35 40 41 42 47 52 60 61 77 102 127 152 157} {
        lappend events [list [expr {[edge_ns $rise] + 0.4}] beat 1]
        lappend events [list [expr {[edge_ns $fall] + 0.4}] beat 0]
    }
    lappend events {*}[code_events t [expr {[edge_ns 41] + 1}] 62]
    lappend events [list [expr {[edge_ns 153] + 1}] lock 1]
    return $events
}

set search_names {clk reset beat t5 t4 t3 t2 t1 t0 lock no_lock}
set search_roles {clk clk reset reset beat beat lock lock no_lock no_lock code {t5 t4 t3 t2 t1 t0}}

# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

test read-vcd-ngspice {one-bit wires in femtoseconds} -body {
    set path [ngspice_vcd bits.vcd {a b} {{0 a 0} {0 b 1} {1.5 a 1} {2.5 b 0}}]
    dict map {name changes} [read_vcd $path] {
        lmap change $changes {list [format %.4g [lindex $change 0]] [lindex $change 1]}
    }
} -result {a {{0 0} {1.5e-09 1}} b {{0 1} {2.5e-09 0}}}

test read-vcd-icarus {a vector, a timescale over lines and scopes} -body {
    set path [file join $scratch vector.vcd]
    set handle [open $path w]
    puts $handle "\$date\n\tMon Dec 21 10:00:00 2026\n\$end\n\$timescale\n\t1ps\n\$end"
    puts $handle "\$scope module tb \$end\n\$var wire 6 # trim \[5:0\] \$end\n\$upscope \$end"
    puts $handle "\$enddefinitions \$end\n#0\n\$dumpvars\nbxxxxxx #\n\$end\n#10500\nb111111 #\n#2000000\nb111110 #"
    close $handle
    lmap change [code_changes [read_vcd $path] trim] {
        list [format %.4g [lindex $change 0]] [lindex $change 1]
    }
} -result {{0 x} {1.05e-08 63} {2e-06 62}}

test read-vcd-garbled {an unreadable value change fails} -body {
    set path [file join $scratch garbled.vcd]
    set handle [open $path w]
    puts $handle "\$timescale 1 fs \$end\n\$var wire 1 ! a \$end\n\$enddefinitions \$end\n#0\n7!"
    close $handle
    read_vcd $path
} -returnCodes error -match glob -result {*unreadable value change 7!}

test read-vcd-no-timescale {a time before the timescale fails} -body {
    set path [file join $scratch untimed.vcd]
    set handle [open $path w]
    puts $handle "\$var wire 1 ! a \$end\n#0\n0!"
    close $handle
    read_vcd $path
} -returnCodes error -match glob -result {*time comes before the timescale}

test code-bits {bits from the top down make the code, once a change} -body {
    set path [ngspice_vcd code.vcd {t5 t4 t3 t2 t1 t0} [concat [code_events t 0 0] [code_events t 12 63] \
        [code_events t 40 63] [code_events t 90 37]]]
    lmap change [code_changes [read_vcd $path] {t5 t4 t3 t2 t1 t0}] {
        list [format %.4g [lindex $change 0]] [lindex $change 1]
    }
} -result {{0 0} {1.2e-08 63} {9e-08 37}}

# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

test search-outcome {lock, final code and cycles from the release} -body {
    set found [search [read_vcd [ngspice_vcd search.vcd $search_names [search_events]]] $search_roles]
    list [dict get $found outcome] [dict get $found final] [dict get $found cycles] \
        [format %.4f [expr {[dict get $found release] * 1e6}]] [format %.4f [expr {[dict get $found end] * 1e6}]]
} -result {lock 62 133 1.0475 7.6615}

test search-windows {codes, hold-off edges, periods, extra edges and short levels} -body {
    set found [search [read_vcd [ngspice_vcd search.vcd $search_names [search_events]]] $search_roles]
    lmap window [dict get $found windows] {
        list [dict get $window code] [dict get $window early] [dict get $window periods] \
            [dict get $window extra] [dict get $window short]
    }
} -result {{63 22 10 0 0} {62 42 {9 41 50} 1 1}}

test search-no-lock {a no-lock ends the search before the power-up code} -body {
    set events [clock_events clk 60]
    lappend events {0 reset 1} {1047.5 reset 0} {0 lock 0} {0 no_lock 0} {0 beat 0}
    lappend events {*}[code_events t 12 63] {*}[code_events t [expr {[edge_ns 50] + 1}] 32]
    lappend events [list [expr {[edge_ns 50] + 1}] no_lock 1]
    set found [search [read_vcd [ngspice_vcd nolock.vcd $search_names $events]] $search_roles]
    list [dict get $found outcome] [dict get $found final] [lmap window [dict get $found windows] {dict get $window code}]
} -result {no_lock 32 63}

test search-two-releases {a reset that falls twice fails} -body {
    set events [clock_events clk 10]
    lappend events {0 reset 1} {100 reset 0} {200 reset 1} {300 reset 0} {0 lock 0} {0 no_lock 0} {0 beat 0}
    lappend events {*}[code_events t 12 63]
    search [read_vcd [ngspice_vcd twice.vcd $search_names $events]] $search_roles
} -returnCodes error -result {reset falls 2 times}

test search-missing-signal {a role without its signal fails} -body {
    set roles [dict replace $search_roles beat mixer]
    search [read_vcd [ngspice_vcd search.vcd $search_names [search_events]]] $roles
} -returnCodes error -result {no signal mixer in the waveforms}

test pin-timing {latest pin code, boost after the release and after changes} -body {
    set events [list {0 reset 1} {1047.5 reset 0} {0 pin_boost 0}]
    lappend events {*}[code_events t 0 0] {*}[code_events p 0 0]
    lappend events {*}[code_events t 12 63] {*}[code_events p 12.5 63]
    lappend events {*}[code_events t 1761 62] {*}[code_events p 1761.6 62]
    lappend events {12.5 pin_boost 1} {1212.5 pin_boost 0} {1761.6 pin_boost 1} {1911.6 pin_boost 0}
    set names {reset t5 t4 t3 t2 t1 t0 p5 p4 p3 p2 p1 p0 pin_boost}
    set timing [pin_timing [read_vcd [ngspice_vcd pins.vcd $names $events]] {t5 t4 t3 t2 t1 t0} \
        {p5 p4 p3 p2 p1 p0} pin_boost 1.0475e-6]
    list [format %.2f [expr {[dict get $timing worst] * 1e9}]] [dict get $timing missing] \
        [format %.1f [expr {[dict get $timing released] * 1e9}]] \
        [lmap width [dict get $timing widths] {format %.1f [expr {$width * 1e9}]}]
} -result {0.60 0 165.0 150.0}

test compare-codes {agreement, a different code and a shorter search} -body {
    set a [list [dict create code 63] [dict create code 62] [dict create code 61]]
    set b [list [dict create code 63] [dict create code 62] [dict create code 60]]
    set c [list [dict create code 63] [dict create code 62]]
    list [compare_codes $a $a] [compare_codes $a $b] [compare_codes $a $c]
} -result {{} {2 61 60} {2 61 {}}}

file delete -force $scratch
cleanupTests
