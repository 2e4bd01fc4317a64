#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic_bench.tcl    calibration logic testbenches in Icarus
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
file mkdir $dir

# Cases that fail and stay in the testbench, each with its reason. A listed
# case that passes counts as a failure until it is taken off the list.
set listed_misses {}

proc fail {message} {
    puts "Error: logic: $message"
    puts stderr "Error: logic: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# Compiles and runs one testbench and returns its log's lines. The run must
# print end_line.
proc simulate {top sources end_line} {
    set image [file join $::dir $top.vvp]
    set log   [file join $::dir $top.log]
    if {[catch {exec iverilog -g2012 -I model -s $top -o $image {*}$sources 2>@1} output]} {
        set handle [open $log w]
        puts $handle $output
        close $handle
        fail "$top does not compile, see $log"
    }
    if {[catch {exec vvp -n $image >$log 2>@1}]} {
        fail "$top stopped with an error, see $log"
    }
    set handle [open $log]
    set lines [split [read $handle] \n]
    close $handle
    if {[lsearch -regexp $lines "^$end_line"] < 0} {
        fail "$top did not reach its end, see $log"
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Search cases
# ------------------------------------------------------------------------------

set lines [simulate frisk_cal_tb {benches/frisk_cal_tb.sv rtl/frisk_cal.sv model/frisk_ring_model.sv} \
    "end of cases"]

# The model reports a code change without boost with $error, which vvp
# prints and survives, so every such line counts as a failure.
set names {}
set misses {}
set errors {}
set ended -1
foreach line $lines next [lrange $lines 1 end] {
    if {[regexp {^ERROR: (.+)$} $line -> text]} {
        if {[regexp {^\s+Time: } $next]} {
            append text " ([string trim $next])"
        }
        lappend errors $text
    } elseif {[regexp {^case } $line]} {
        if {![regexp {^case (\w+) (lock|no_lock|none) (\d+) (\d+) (pass|fail)$} $line -> \
                name result code cycles verdict]} {
            fail "unreadable case line: $line"
        }
        if {$name in $names} {
            fail "case $name is printed twice"
        }
        lappend names $name
        dict set results $name [list $result $code $verdict]
    } elseif {[regexp {^miss } $line]} {
        if {![regexp {^miss (\w+): (.+)$} $line -> name text]} {
            fail "unreadable miss line: $line"
        }
        dict lappend misses $name $text
    } elseif {[regexp {^end of cases} $line]} {
        if {![regexp {^end of cases: (\d+)$} $line -> ended]} {
            fail "unreadable end line: $line"
        }
    } elseif {[regexp {^watchdog} $line]} {
        fail $line
    }
}
if {$ended != [llength $names]} {
    fail "[llength $names] case lines against $ended cases run"
}
foreach name [dict keys $misses] {
    if {$name ni $names} {
        fail "miss of $name without its case line"
    }
}
foreach {name reason} $listed_misses {
    if {$name ni $names} {
        fail "listed miss $name is not a case of the testbench"
    }
}

set failures 0
foreach text $errors {
    puts "error: $text"
    incr failures
}
set listed {}
foreach name $names {
    lassign [dict get $results $name] result code verdict
    set texts [expr {[dict exists $misses $name] ? [dict get $misses $name] : {}}]
    if {($verdict eq "fail") != ([llength $texts] > 0)} {
        fail "case $name is marked $verdict with [llength $texts] misses"
    }
    switch $result {
        lock    {puts "case_${name}_code = $code"}
        no_lock {puts "case_${name}_no_lock = 1"}
        none    {puts "case_${name}_no_result = 1"}
    }
    if {[dict exists $listed_misses $name]} {
        if {$verdict eq "pass"} {
            puts "listed miss $name passed, take it off the list"
            incr failures
        } else {
            lappend listed $name
        }
    } else {
        foreach text $texts {
            puts "miss $name: $text"
            incr failures
        }
    }
}

# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

set lines [simulate frisk_cal_reset_tb {benches/frisk_cal_reset_tb.sv rtl/frisk_cal.sv} \
    "end of reset test"]
set found [lsearch -inline -regexp $lines {^unknown_outputs}]
if {![regexp {^unknown_outputs = (\d+)$} $found -> unknown]} {
    fail "no unknown_outputs line in the reset test"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

foreach name $listed {
    puts "listed miss $name: [dict get $listed_misses $name]"
}
puts "cases = [llength $names]"
puts "listed_misses = [llength $listed]"
puts "failures = $failures"
puts "unknown_outputs = $unknown"
