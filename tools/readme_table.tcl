#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# readme_table.tcl    results table of the README from a sign-off run
# ------------------------------------------------------------------------------

# usage: tclsh tools/readme_table.tcl VALUES_CSV RUN_NAME ?NETLIST_NAME?
# Writes the table between the results markers of README.md and of the
# datasheet. signoff names every netlist of a configuration of kind models
# "schematic"; NETLIST_NAME says what that run simulated instead.

package require csv

# limits of every row, from the configuration and the files it includes
proc read_rows {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        set row [dict create min "" max "" unit "" stretch 0]
        foreach key {name figure min max unit} {
            if {[regexp -line "^$key\\s*=\\s*\"?(\[^\"\\n\]*)\"?\\s*\$" $block -> value]} {
                dict set row $key [string trim $value]
            }
        }
        dict set row stretch [regexp -line {^stretch\s*=\s*true} $block]
        # mismatch samples run at the typical corner alone
        set corners [expr {[regexp -line {^samples\s*=} $block] ? "tt" : "tt ss_cold ff_hot"}]
        regexp -line {^corners\s*=\s*\[([^\]]*)\]} $block -> corners
        dict set row corners [string map {\" "" , " "} $corners]
        lappend rows $row
    }
    return $rows
}

# the value nearest its limit, or either limit of a two-sided row
proc worst {row numbers} {
    if {"nan" in $numbers} {
        return "no value"
    }
    set low [dict get $row min]
    set high [dict get $row max]
    set best ""
    foreach number $numbers {
        set margins {}
        if {$low ne ""} {
            lappend margins [expr {$number - $low}]
        }
        if {$high ne ""} {
            lappend margins [expr {$high - $number}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$best eq "" || $margin < $best} {
            set best $margin
            set value $number
        }
    }
    return [format %.4g $value]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    lassign $argv values run netlist_name
    if {$values eq "" || $run eq ""} {
        puts stderr "usage: readme_table.tcl VALUES_CSV RUN_NAME ?NETLIST_NAME?"
        exit 1
    }

    set rows [concat [read_rows signoff/frisk_ring.limits.toml] [read_rows signoff/frisk_ring.toml]]

    # benches of the configuration, so a row with no bench reads as not built
    set handle [open signoff/frisk_ring.toml]
    set benches {}
    foreach block [lrange [split [string map {"\[\[bench\]\]" \x01} [read $handle]] \x01] 1 end] {
        if {[regexp -line {^name\s*=\s*"(\w+)"} $block -> name]} {
            lappend benches $name
        }
    }
    close $handle

    # The gain bench drives the stage's schematic in a fixture of its own, so
    # its row keeps the schematic whatever the core of the run. The model, logic
    # and flow rows judge no netlist of their own.
    set fixture_rows {stage_gain}
    set row_sources {
        beat_calibrated  "model, with the logic"
        beat_calibrated_ends "model, with the logic"
        model_agreement  "model against the extracted core"
        model_temperature_tt "model against the extracted core"
        model_code_step  "model against the extracted core"
        trim_msb_ratio   "model fitted to the extracted core"
        logic_bench      "logic and model, Icarus"
        logic_reset      "logic, Icarus"
        flow_violations  "logic, routed"
        flow_slack       "logic, routed"
    }

    # rows whose figure holds under a condition that the limit alone does not
    # say: the disabled current is read with ref_clk low as well as en
    set row_conditions {
        disabled_current     "with en and ref_clk low"
        disabled_current_tt  "with en and ref_clk low"
    }

    # worst value of each row at each corner
    set handle [open $values]
    if {[gets $handle] ne "row,where,value,unit,netlist"} {
        puts stderr "$values: not a values table of signoff"
        exit 1
    }
    set count 0
    while {[gets $handle line] >= 0} {
        incr count
        set fields [csv::split $line]
        lassign $fields name where value unit netlist
        if {[llength $fields] != 5 || ![string is double -strict $value]} {
            puts stderr "$values:[expr {$count + 1}]: can't read \"$line\""
            exit 1
        }
        set corner [lindex $where 0]
        lappend found($name,$corner) $value
        if {[dict exists $row_sources $name]} {
            set netlist [dict get $row_sources $name]
        } elseif {$netlist_name ne "" && $netlist eq "schematic" && $name ni $fixture_rows} {
            set netlist $netlist_name
        }
        set source($name) $netlist
    }
    close $handle
    if {!$count} {
        puts stderr "$values: no values"
        exit 1
    }

    set lines [list "| Row | Limit | tt | ss_cold | ff_hot | Source |" "|---|---|---|---|---|---|"]
    foreach row $rows {
        set name [dict get $row name]
        set parts {}
        if {[dict get $row min] ne ""} {
            lappend parts "at least [dict get $row min]"
        }
        if {[dict get $row max] ne ""} {
            lappend parts "at most [dict get $row max]"
        }
        set limit "[join $parts {, }] [dict get $row unit]"
        if {[dict get $row stretch]} {
            append limit ", stretch"
        }
        if {[dict exists $row_conditions $name]} {
            set limit "[string trim $limit], [dict get $row_conditions $name]"
        }
        set cells {}
        foreach corner {tt ss_cold ff_hot} {
            if {[info exists found($name,$corner)]} {
                lappend cells [worst $row $found($name,$corner)]
            } elseif {$corner in [dict get $row corners]} {
                lappend cells "no value"
            } else {
                lappend cells "-"
            }
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        if {[info exists source($name)]} {
            set netlist $source($name)
        } elseif {$bench in $benches} {
            set netlist "no value, see the pending list"
        } else {
            set netlist "not built"
        }
        lappend lines "| $name | [string trim $limit] | [join $cells { | }] | $netlist |"
    }

    set table "Every figure below is the worst of its row at that corner, mismatch samples included, from $run. A dash marks a corner that the row does not hold, and no value a corner whose bench gave none.\n\n[join $lines \n]"
    foreach path {README.md doc/datasheet.md} {
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {![regsub {(<!-- results -->).*?(<!-- end of results -->)} $text "\\1\n$table\n\\2" text]} {
            puts stderr "$path has no results markers"
            exit 1
        }
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
}
