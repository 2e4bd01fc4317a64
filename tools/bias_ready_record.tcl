#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# bias_ready_record.tcl    record of the bias ready sweep
# ------------------------------------------------------------------------------

# usage: tclsh tools/bias_ready_record.tcl RECORD LOG...
# Each LOG is build/records/bias_ready.CORNER.log from make bias-ready. The
# figures are read from ngspice's own log of the run, because signoff sim
# prints only the first few. Writes RECORD with every point, failures
# included, and exits 1 if any point is missing a figure or misses a limit.

set limits {
    ready_pct_min     85
    margin_pct_min    30
    ready_level_min   0.9
}

set temperatures {cold -40 room 27 hot 125}
set supplies     {low 1.62 nominal 1.80 high 1.98}
set passives     {tt typical ss high ff low}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# every .meas result of one run, as name and value
proc measures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

lassign $argv record
set logs [lrange $argv 1 end]
if {$record eq "" || [llength $logs] == 0} {
    puts stderr "usage: tclsh tools/bias_ready_record.tcl RECORD LOG..."
    exit 2
}

set figures {iu_ua vcm_v ready_early_us ready_early_pct ready_us ready_pct
             ready_ramp_vdd ready_ramp_pct ready_fast_ramp_pct ready_op_v
             ready_settled_v lag_stack_ua lag_pull_ua lag_sat_ua lag_trip_v
             lag_margin_pct cmp_trip_v compare_margin_pct}
set points {}
set commits {}
set cpu_total 0
set failed 0

foreach log $logs {
    set corner [string range [file extension [file rootname $log]] 1 end]
    set text [slurp $log]
    set point [dict create corner $corner problems {}]

    set code ""
    regexp -line {^exit: (\d+)$} $text -> code
    if {[regexp -line {^commit: (\S+)$} $text -> commit] && $commit ni $commits} {
        lappend commits $commit
    }
    set cpu ""
    if {[regexp -line {^cpu_s: (\S+) user (\S+) system$} $text -> user system]} {
        set cpu [format %.0f [expr {$user + $system}]]
        set cpu_total [expr {$cpu_total + $cpu}]
    }
    dict set point cpu $cpu
    if {$code ne "0"} {
        dict lappend point problems "exit [expr {$code eq "" ? "missing" : $code}]"
    }

    # the kit's models need ngspice's HSPICE compatibility mode
    set run [file join [file rootname $log] spec bias_ready $corner run.log]
    if {![file exists $run]} {
        dict lappend point problems "no ngspice log"
        set values [dict create]
    } else {
        set run_text [slurp $run]
        if {![regexp {Compatibility modes selected: hs a} $run_text]} {
            dict lappend point problems "not run in hsa mode"
        }
        set values [measures $run_text]
    }

    set parts [split $corner _]
    dict set point process [lindex $parts 1]
    dict set point temp [dict get $temperatures [lindex $parts 2]]
    dict set point vdd [dict get $supplies [lindex $parts 3]]

    foreach name $figures {
        set value [expr {[dict exists $values $name] ? [dict get $values $name] : "missing"}]
        if {![string is double -strict $value]} {
            if {[file exists $run]} {
                dict lappend point problems "$name $value"
            }
            set value ""
        }
        dict set point $name $value
    }

    # limits
    set vdd [dict get $point vdd]
    foreach name {ready_early_pct ready_pct ready_ramp_pct ready_fast_ramp_pct} {
        set value [dict get $point $name]
        if {$value ne "" && $value < [dict get $limits ready_pct_min]} {
            dict lappend point problems "$name [format %.1f $value]"
        }
    }
    foreach name {lag_margin_pct compare_margin_pct} {
        set value [dict get $point $name]
        if {$value ne "" && $value < [dict get $limits margin_pct_min]} {
            dict lappend point problems "$name [format %.1f $value]"
        }
    }
    foreach name {ready_op_v ready_settled_v} {
        set value [dict get $point $name]
        if {$value ne "" && $value < [dict get $limits ready_level_min] * $vdd} {
            dict lappend point problems "$name [format %.3f $value]"
        }
    }
    if {[llength [dict get $point problems]]} {
        incr failed
    }
    lappend points $point
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

proc cell {point name format} {
    set value [dict get $point $name]
    if {$value eq ""} {
        return "-"
    }
    return [format $format $value]
}

proc extreme {points name which} {
    set values {}
    foreach point $points {
        if {[dict get $point $name] ne ""} {
            lappend values [dict get $point $name]
        }
    }
    if {![llength $values]} {
        return "-"
    }
    return [tcl::mathfunc::$which {*}$values]
}

set lines {}
lappend lines "# Bias ready sweep" ""
lappend lines "<!-- generated by tools/bias_ready_record.tcl from the logs of make bias-ready, commit [join $commits {, }] -->" ""
lappend lines "frisk_bias raises ready when two comparators agree. compare rises once a quarter-current copy of the PMOS mirror outruns a replica of one wide unit on seven unit resistors, so the loop has settled. lag falls once three stacked W = 4 units on nbias outrun a 0.20 Iu copy of the mirror, so the 2.5 pF of mirror gates on nbias has charged, and an LVT PMOS from the cascode node holds lag high while the reference branch lacks headroom on a slow supply ramp. Once ready is high, a switch on each comparator widens its decision. This record runs the cell with the lumped next stages of the bias bench at every process, temperature and supply of the specification."
lappend lines "" "## 1. Runs" ""
lappend lines "Every point is one run of `signoff sim records/frisk_ring.toml bias_ready --corner CORNER --samples 0`, made by `make -j2 bias-ready` from commit [join $commits {, }]. The corners are named pvt_PROCESS_TEMPERATURE_SUPPLY in records/frisk_ring.toml, and the resistors and MIM follow the process (typical at tt, high at ss, low at ff) as at the sign-off corners. The deck benches/bias_ready.sp holds six copies of the cell, each with its own load, and the table below lists them."
lappend lines ""
lappend lines "| Copy | Stimulus | Figures |"
lappend lines "|---|---|---|"
lappend lines "| a | en stepped high at 20 ns, 1 ns edge | ready_early_us, ready_early_pct |"
lappend lines "| b | en stepped high at 0.2 us, 1 ns edge | ready_us, ready_pct, iu_ua, vcm_v |"
lappend lines "| c | supply ramped from 0 in 20 us, en tied to the supply | ready_ramp_vdd, ready_ramp_pct |"
lappend lines "| d | supply ramped from 0 in 1 us, en tied to the supply | ready_fast_ramp_pct |"
lappend lines "| e | enabled and powered from the operating point | ready_op_v |"
lappend lines "| m | lag and compare held at their readers' switching points, ready_n held high | lag_margin_pct, compare_margin_pct |"
lappend lines ""
lappend lines "A percentage of ready is the unit current at ready's rising edge over its settled value in copy b. ready_settled_v is the lowest level of ready in copies a to e once each has settled (after 2 us, or after 21 us for copy c). A margin is the settled current that pulls a comparator's node towards its ready state over the current that holds it back, less one, read in copy m between 2.5 and 3 us, with the node held by a source at the switching point of its reader (the lag inverter, and the NAND input of compare with lag_n high) found by a replica with its input on its output. A point is met when ready rises in every copy at [dict get $limits ready_pct_min] % of the settled current or later, ready stays above [dict get $limits ready_level_min] vdd, and both margins are at least [dict get $limits margin_pct_min] %."
lappend lines "" "## 2. Results" ""
lappend lines "The table below gives ready's timing and the two margins at every point."
lappend lines ""
lappend lines "| Corner | Process | Temp (C) | vdd (V) | iu_ua | vcm_v | ready_early_us | ready_early_pct | ready_pct | ready_ramp_pct | ready_fast_ramp_pct | ready_op_v | lag_margin_pct | compare_margin_pct | Result | CPU (s) |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach point $points {
    set problems [dict get $point problems]
    set result [expr {[llength $problems] ? "not met: [join $problems {, }]" : "met"}]
    lappend lines "| [dict get $point corner] | [dict get $point process] | [dict get $point temp] | [dict get $point vdd] | [cell $point iu_ua %.3f] | [cell $point vcm_v %.4f] | [cell $point ready_early_us %.3f] | [cell $point ready_early_pct %.1f] | [cell $point ready_pct %.1f] | [cell $point ready_ramp_pct %.1f] | [cell $point ready_fast_ramp_pct %.1f] | [cell $point ready_op_v %.3f] | [cell $point lag_margin_pct %.1f] | [cell $point compare_margin_pct %.1f] | $result | [dict get $point cpu] |"
}
lappend lines ""
lappend lines "Over the [llength $points] points ready rose at [format %.1f [extreme $points ready_early_pct min]] to [format %.1f [extreme $points ready_early_pct max]] % after enable at 20 ns, [format %.1f [extreme $points ready_pct min]] to [format %.1f [extreme $points ready_pct max]] % after enable at 0.2 us, [format %.1f [extreme $points ready_ramp_pct min]] to [format %.1f [extreme $points ready_ramp_pct max]] % on the 20 us ramp and [format %.1f [extreme $points ready_fast_ramp_pct min]] to [format %.1f [extreme $points ready_fast_ramp_pct max]] % on the 1 us ramp. The lag margin was [format %.1f [extreme $points lag_margin_pct min]] to [format %.1f [extreme $points lag_margin_pct max]] % and the compare margin [format %.1f [extreme $points compare_margin_pct min]] to [format %.1f [extreme $points compare_margin_pct max]] %. [expr {$failed ? "$failed of [llength $points] points were not met." : "Every point was met."}] The runs took $cpu_total CPU seconds in all."
lappend lines "" "## 3. Comparator currents" ""
lappend lines "The table below gives the currents of copy m behind the two margins. lag_stack_ua is the three-unit stack, lag_pull_ua the 0.20 Iu mirror copy and lag_sat_ua the headroom detector, which is off once the loop has settled."
lappend lines ""
lappend lines "| Corner | lag_trip_v | lag_stack_ua | lag_pull_ua | lag_sat_ua | cmp_trip_v | ready_ramp_vdd |"
lappend lines "|---|---|---|---|---|---|---|"
foreach point $points {
    lappend lines "| [dict get $point corner] | [cell $point lag_trip_v %.3f] | [cell $point lag_stack_ua %.3f] | [cell $point lag_pull_ua %.3f] | [cell $point lag_sat_ua %.2e] | [cell $point cmp_trip_v %.3f] | [cell $point ready_ramp_vdd %.3f] |"
}

set handle [open $record w]
puts $handle [join $lines \n]
close $handle
puts "wrote $record, [llength $points] points, $failed not met"
exit [expr {$failed ? 1 : 0}]
