#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# flow.tcl    stock OpenROAD flow of the calibration logic
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts "Error: flow: $message"
    puts stderr "Error: flow: $message"
    exit 1
}

# the last lines of a log, on stderr
proc tail {path} {
    if {[file exists $path]} {
        set handle [open $path]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-30 end] \n]
    }
}

# runs a command under a time limit, its output into a log
proc run {seconds log what args} {
    if {[catch {exec timeout $seconds {*}$args >& $log} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            fail "$what failed: $message, see $log"
        }
        set status [lindex [dict get $options -errorcode] 2]
        tail $log
        if {$status == 124} {
            fail "$what timed out after $seconds s, see $log"
        }
        fail "$what failed with exit status $status, see $log"
    }
}

# ------------------------------------------------------------------------------
# Tools and inputs
# ------------------------------------------------------------------------------

foreach tool {make timeout yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach path [list $env(FLOW_HOME)/Makefile rtl/frisk_cal.sv flow/config.mk flow/frisk_cal.sdc] {
    if {![file exists $path]} {
        fail "$path not found"
    }
}
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk]

# corner Liberty, as the flow reads it
if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} text]} {
    fail "the design configuration could not be read: $text"
}
foreach corner {SLOW FAST} {
    if {![regexp -line "^${corner}_LIB_FILES: (\\S+)\\s*\$" $text -> liberty($corner)]} {
        fail "no single ${corner}_LIB_FILES in the design configuration"
    }
    if {![file exists $liberty($corner)]} {
        fail "$liberty($corner) not found"
    }
}

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

# A stale result would stand in for this run's, so the build starts empty.
set work [file join $root build flow]
file delete -force $work
file mkdir $work

# yosys-abc hangs with a long TMPDIR or a dumb terminal
set env(TMPDIR) /tmp
if {![info exists env(TERM)] || $env(TERM) in {"" dumb}} {
    set env(TERM) xterm
}
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    set env(HOME) [file join $work home]
    file mkdir $env(HOME)
}
# Both sessions run in the build folder, which takes the files that the
# flow and the checks leave in their working folder.
cd $work
run 1200 $work/flow.log "the stock flow" {*}$make WORK_HOME=$work NUM_CORES=2

set results $work/results/sky130hd/frisk_cal/base
foreach name {6_final.odb 6_final.spef} {
    if {![file exists $results/$name]} {
        fail "the stock flow left no $name in $results"
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set env(FLOW_RESULTS)   $results
set env(FRISK_SDC)      $root/flow/frisk_cal.sdc
set env(SLOW_LIB_FILES) $liberty(SLOW)
set env(FAST_LIB_FILES) $liberty(FAST)
run 300 $work/figures.log "the figures session" \
    openroad -no_init -exit -threads 2 $root/flow/figures.tcl

set handle [open $work/figures.log]
set text [read $handle]
close $handle
set names {drc antennas setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns
           beat_setup_slow_ns beat_hold_slow_ns beat_setup_fast_ns beat_hold_fast_ns
           cells cell_area_um2 die_area_um2}
foreach name $names {
    set pattern "^figure $name (-?\[0-9.\]+(?:e-?\[0-9\]+)?)\$"
    if {[regexp -all -line $pattern $text] != 1 || ![regexp -line $pattern $text -> value($name)]} {
        fail "figure $name not read once from $work/figures.log"
    }
}

puts "violations = [expr {$value(drc) + $value(antennas)}]"
set slack [tcl::mathfunc::min $value(setup_slow_ns) $value(hold_slow_ns) \
               $value(setup_fast_ns) $value(hold_fast_ns)]
puts "slack_ns = $slack"
foreach name $names {
    puts "$name = $value($name)"
}
