#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# area_estimate.tcl    device area of each block, scaled by the core
# ------------------------------------------------------------------------------

# usage: area_estimate.tcl CORE_AREA_UM2
# Sums the drawn area of the kit devices (MOS gate W*L, resistor body and MIM
# plate) in each block's schematic, and scales it by the drawn core's ratio
# of cell area to device area. The result is an estimate for the blocks that
# are not drawn.

if {[llength $argv] != 1 || ![string is double -strict [lindex $argv 0]]} {
    puts stderr "Error: usage: area_estimate.tcl CORE_AREA_UM2"
    exit 1
}
set core_area [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# subckt name -> {parameters lines}, continuation lines joined, comments cut
array set subckts {}
foreach path [glob [file join $root cells *.spice]] {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [regsub {\s*\$.*$} $line ""]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set name ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set defaults {}
            foreach word $rest {
                if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                    dict set defaults $key $value
                }
            }
            set subckts($name) [list $defaults {}]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && [regexp -nocase {^x} $line]} {
            lset subckts($name) 1 [concat [lindex $subckts($name) 1] [list $line]]
        }
    }
}

proc value {text parameters} {
    set text [string trim $text "{}'"]
    dict for {key number} $parameters {
        set text [regsub -all "\\m$key\\M" $text $number]
    }
    return [expr $text]
}

# device area in um2 of one instance line, subckts expanded
proc area {line parameters} {
    set words [lrange $line 1 end]
    set assignments {}
    set nodes {}
    foreach word $words {
        if {[regexp {^(\w+)=(.*)$} $word -> key text]} {
            dict set assignments $key $text
        } else {
            lappend nodes $word
        }
    }
    set model [lindex $nodes end]
    set values {}
    dict for {key text} $assignments {
        dict set values $key [value $text $parameters]
    }
    set count [expr {[dict exists $values m] ? [dict get $values m] : 1}]

    if {[info exists ::subckts($model)]} {
        lassign $::subckts($model) defaults lines
        set inner {}
        dict for {key text} $defaults {
            dict set inner $key [value $text {}]
        }
        dict for {key number} $values {
            dict set inner $key $number
        }
        set sum 0.0
        foreach child $lines {
            set sum [expr {$sum + [area $child $inner]}]
        }
        return [expr {$count * $sum}]
    }
    if {![string match sky130_fd_pr__* $model]} {
        # standard cells of the readout are left out
        return 0.0
    }
    if {![dict exists $values w] || ![dict exists $values l]} {
        error "no w or l in \"$line\""
    }
    return [expr {$count * [dict get $values w] * [dict get $values l]}]
}

proc block_area {name parameters} {
    lassign $::subckts($name) defaults lines
    set sum 0.0
    foreach line $lines {
        set sum [expr {$sum + [area $line $parameters]}]
    }
    return $sum
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

set core [block_area frisk_core {}]
set ratio [expr {$core_area / $core}]
set trim_reference [block_area frisk_trim {side 4.913}]
set trim_sense [block_area frisk_trim {side 4.137}]
set blocks [list \
    "frisk_trim, six arrays" [expr {4 * $trim_reference + 2 * $trim_sense}] \
    frisk_hold [block_area frisk_hold {}] \
    frisk_bias [block_area frisk_bias {}] \
    frisk_limiter [block_area frisk_limiter {}]]

puts [format "%-24s %10s %12s" block device_um2 estimate_um2]
puts [format "%-24s %10.0f %12.0f" "frisk_core (drawn)" $core $core_area]
set total $core_area
dict for {name device} $blocks {
    set estimate [expr {$device * $ratio}]
    set total [expr {$total + $estimate}]
    puts [format "%-24s %10.0f %12.0f" $name $device $estimate]
}
puts [format "%-24s %10s %12.0f" total "" $total]
puts [format "ratio = %.3f" $ratio]
