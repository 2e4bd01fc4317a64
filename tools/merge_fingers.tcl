#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# merge_fingers.tcl    extracted netlist with parallel fingers merged
# ------------------------------------------------------------------------------

# The layout draws every finger as a transistor of its own, so the extracted
# core holds about four times the schematic's devices and simulates about
# twice as slowly. Fingers of one model and length on the same four nets
# become one device of m fingers with their mean junctions. mult carries the
# count into the kit's mismatch term, whose spread goes as 1/sqrt(l*w*mult),
# so the merged device varies as the whole gate area does. Dummies with all
# four terminals on one net are dropped.
#
# Magic's extraction with the kit's rules also counts the metal4 over metal3
# overlap under a MIM's top plate as a capacitor beside the MIM device, but
# the capacitor layer lies between the two metals and the device model
# already holds the plate. That overlap, the kit's area coefficient times the
# MIM's drawn w and l, is taken off the capacitor between the MIM's two nets
# (-keep-overlap leaves it, for records). Every other capacitor and every
# resistor is kept as extracted.

set keep_overlap 0
if {[lindex $argv 0] eq "-keep-overlap"} {
    set keep_overlap 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} {
    puts stderr "usage: merge_fingers.tcl ?-keep-overlap? EXTRACTED MERGED"
    exit 1
}
lassign $argv input_path output_path

# a failed merge must leave no earlier netlist for the benches to simulate
file delete -force $output_path

set handle [open $input_path]
set lines {}
foreach line [split [read $handle] \n] {
    if {[string match +* $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $handle

# value of a SPICE number such as 2.22804k or 0.957
proc number {word} {
    set scales {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa]?)$} $word -> value suffix]
            || ![string is double -strict $value]} {
        error "can't read the number \"$word\""
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# ------------------------------------------------------------------------------
# Group the transistors
# ------------------------------------------------------------------------------

set kept {}
set groups {}
set order {}
set dropped 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {![regexp {^[xX]} [lindex $words 0]] || ![regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
        lappend kept $line
        continue
    }
    lassign $words name drain gate source bulk model
    set values [dict create nf 1 m 1]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "$input_path: can't read \"$word\" in $name"
        }
        dict set values [string tolower $key] $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} {
            error "$input_path: $name has no $key"
        }
    }
    if {[dict get $values m] != 1} {
        error "$input_path: $name has m=[dict get $values m], which this merge does not handle"
    }
    if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
        incr dropped
        continue
    }

    # drain and source in a fixed order, so mirrored fingers share a group
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        lassign [list [dict get $values as] [dict get $values ad]] ad as
        lassign [list [dict get $values ps] [dict get $values pd]] pd ps
        dict set values ad $ad
        dict set values as $as
        dict set values pd $pd
        dict set values ps $ps
    }
    set key [list $drain $gate $source $bulk $model [dict get $values l]]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key [dict create w [dict get $values w] count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    }
    set group [dict get $groups $key]
    if {[dict get $values nf] != 1 || [dict get $values w] != [dict get $group w]} {
        error "$input_path: $name is not a single finger of width [dict get $group w]"
    }
    dict incr group count
    foreach junction {ad as pd ps} {
        dict set group $junction [expr {[dict get $group $junction] + [number [dict get $values $junction]]}]
    }
    dict set groups $key $group
}

# ------------------------------------------------------------------------------
# MIM plate overlap
# ------------------------------------------------------------------------------

# Area coefficient (aF/um2) of the extraction style that signoff uses, the
# first style's default variant "()"
proc overlap_coefficient {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    if {[catch {open $path} handle]} {
        error "can't read the kit's technology file: $handle"
    }
    set text [read $handle]
    close $handle

    set section ""
    set styles 0
    set variants {*}
    set values {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$section eq ""} {
            if {[llength $words] == 1 && [string index $line 0] ne "#"} {
                set section [lindex $words 0]
            }
            continue
        }
        if {$words eq "end"} {
            set section ""
            continue
        }
        if {$section ne "extract"} {
            continue
        }
        switch -- [lindex $words 0] {
            style {
                incr styles
                set variants {*}
            }
            variants {
                if {[llength $words] == 2} {
                    set variants [split [lindex $words 1] ,]
                }
            }
            defaultoverlap {
                if {$styles == 1 && [lrange $words 1 4] eq {allm4 metal4 allm3 metal3}
                        && ("()" in $variants || "*" in $variants)} {
                    lappend values [lindex $words 5]
                }
            }
        }
    }
    set values [lsort -unique $values]
    if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]] || [lindex $values 0] <= 0} {
        error "$path: expected one defaultoverlap allm4 metal4 allm3 metal3 in the default extraction style, found \"$values\""
    }
    return [lindex $values 0]
}

# farads from a SPICE value such as 2.2114e-13 or 0.19805p
proc farads {word} {
    set scales {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)$} $word -> number suffix]
            || ![string is double -strict $number]
            || ![dict exists $scales [string tolower $suffix]]} {
        error "can't read the capacitance \"$word\""
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# drawn area of every MIM, summed on each pair of nets (um2)
set mims [dict create]
foreach line $kept {
    set words [regexp -all -inline {\S+} $line]
    if {![regexp {^[xX]} [lindex $words 0]] || [lindex $words 3] ne "sky130_fd_pr__cap_mim_m3_1"} {
        continue
    }
    lassign $words name top bottom
    set values [dict create m 1 mf 1]
    foreach word [lrange $words 4 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "$input_path: can't read \"$word\" in $name"
        }
        dict set values [string tolower $key] $value
    }
    if {![dict exists $values w] || ![dict exists $values l]} {
        error "$input_path: MIM $name has no w or l"
    }
    if {[dict get $values m] != 1 || [dict get $values mf] != 1} {
        error "$input_path: MIM $name is multiplied, which this merge does not handle"
    }

    # The kit's smallest MIM is 1 um wide, so a smaller w or l is in metres.
    set w [dict get $values w]
    set l [dict get $values l]
    if {![string is double -strict $w] || ![string is double -strict $l] || $w < 1 || $l < 1} {
        error "$input_path: MIM $name has w=$w l=$l, expected um"
    }
    set pair [lsort [list $top $bottom]]
    if {![dict exists $mims $pair]} {
        dict set mims $pair 0.0
    }
    dict set mims $pair [expr {[dict get $mims $pair] + $w * $l}]
}

set notes {}
if {$keep_overlap} {
    lappend notes "MIM plate overlap kept as extracted"
} elseif {![dict size $mims]} {
    lappend notes "no MIM, so no plate overlap removed"
} else {
    set coefficient [overlap_coefficient]
    lappend notes "MIM plate overlap removed at $coefficient aF/um2 of drawn MIM area"
    dict for {pair area} $mims {
        set removed [expr {$coefficient * 1e-18 * $area}]
        set found {}
        set index 0
        foreach line $kept {
            set words [regexp -all -inline {\S+} $line]
            if {[regexp {^[cC]} [lindex $words 0]] && [lsort [lrange $words 1 2]] eq $pair} {
                if {[llength $words] != 4} {
                    error "$input_path: can't read capacitor \"$line\""
                }
                lappend found $index
            }
            incr index
        }
        if {[llength $found] != 1} {
            error "$input_path: [llength $found] extracted capacitors between [join $pair { and }], expected one to take the MIM plate overlap from"
        }
        set index [lindex $found 0]
        lassign [regexp -all -inline {\S+} [lindex $kept $index]] name first second value
        set extracted [farads $value]
        if {$extracted < $removed} {
            error [format "%s: %s between %s carries %.2f fF, less than the %.2f fF of MIM plate overlap" \
                $input_path $name [join $pair { and }] [expr {$extracted * 1e15}] [expr {$removed * 1e15}]]
        }
        lset kept $index [format "%s %s %s %.6g" $name $first $second [expr {$extracted - $removed}]]
        lappend notes [format "%-8s %-4s %7.2f fF extracted, %7.2f fF removed for %7.1f um2, %6.2f fF kept" \
            {*}$pair [expr {$extracted * 1e15}] [expr {$removed * 1e15}] $area [expr {($extracted - $removed) * 1e15}]]
    }
}
puts [join $notes \n]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

set ends [lsearch -regexp $kept {^\.(ends|ENDS)}]
if {$ends < 0} {
    error "$input_path: no .ends"
}
set merged {}
set index 0
foreach key $order {
    lassign $key drain gate source bulk model length
    set group [dict get $groups $key]
    set count [dict get $group count]
    set mean [lmap junction {ad as pd ps} {expr {[dict get $group $junction] / $count}}]
    lappend merged [format "XM%d %s %s %s %s %s w=%s l=%s mult=%d m=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        $index $drain $gate $source $bulk $model [dict get $group w] $length $count $count {*}$mean]
    incr index
}

set handle [open $output_path w]
puts $handle "* generated by tools/merge_fingers.tcl from $input_path"
puts $handle "* [llength $order] transistors from the fingers, $dropped shorted dummies dropped"
foreach note $notes {
    puts $handle "* $note"
}
puts $handle [join [concat [lrange $kept 0 [expr {$ends - 1}]] $merged [lrange $kept $ends end]] \n]
close $handle
