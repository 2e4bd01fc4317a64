# ----------------------------------------------------------------------
# measure.tcl    Waveform and transfer measurements for frisk-ring
# ----------------------------------------------------------------------

package require Tcl 8.6
package require math::linearalgebra
package provide frisk_measure 1.0

namespace eval ::measure {
    # Decimal numbers only. Tcl reads a bare integer with a leading zero
    # as octal, so those are refused along with nan, inf and hex words.
    variable decimal {[-+]?(?:[0-9]*\.[0-9]+|[0-9]+\.[0-9]*|0|[1-9][0-9]*|[0-9]+(?=[eE]))(?:[eE][-+]?[0-9]+)?}
    variable number  "^$decimal\$"
    variable row     "^\\s*(?:$decimal\\s+)*$decimal\\s*\$"

    variable period_defaults {
        -level       0.0
        -discard     0.0
        -cycles      10
        -resolution  1e-12
    }
}

# ----------------------------------------------------------------------
# Argument helpers
# ----------------------------------------------------------------------

proc measure::Options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "option \"[lindex $arguments end]\" has no value"
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option \"$name\", expected [join [dict keys $defaults] {, }]"
        }
        dict set options $name $value
    }
    return $options
}

proc measure::Number {word what} {
    variable number
    if {![regexp $number $word]} {
        error "$what must be a decimal number, got \"$word\""
    }
    return [expr {double($word)}]
}

proc measure::Pairs {xs ys minimum} {
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] x values but [llength $ys] y values"
    }
    if {[llength $xs] < $minimum} {
        error "at least $minimum points needed, got [llength $xs]"
    }

    # Sort by x, then y, so every result is exactly independent of input order
    set pairs [lmap x $xs y $ys {list [Number $x x] [Number $y y]}]
    return [lsort -real -index 0 [lsort -real -index 1 $pairs]]
}

proc measure::Mean {values} {
    set sum 0.0
    foreach value [lsort -real $values] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# ----------------------------------------------------------------------
# Wave files
# ----------------------------------------------------------------------

proc measure::read_wave {path} {
    variable number
    variable row

    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} chan]} {
        error "$path: cannot open ($chan)"
    }
    set text [read $chan]
    close $chan

    set time    {}
    set columns 0
    set line    0
    foreach words [split $text \n] {
        incr line
        if {[string is space $words]} {
            continue
        }
        if {![regexp $row $words]} {
            foreach word [regexp -all -inline {\S+} $words] {
                if {![regexp $number $word]} {
                    error "$path:$line: \"$word\" is not a decimal number"
                }
            }
        }

        if {!$columns} {
            set columns [llength $words]
            if {$columns % 2} {
                error "$path:$line: $columns columns, expected time and value pairs"
            }
        } elseif {[llength $words] != $columns} {
            error "$path:$line: [llength $words] columns instead of $columns, line cut or garbled"
        }

        # ngspice can write a time point twice, so only a step back is refused
        set now [lindex $words 0]
        if {[llength $time] && $now < [lindex $time end]} {
            error "$path:$line: time $now is earlier than [lindex $time end]"
        }
        lappend time $now
        for {set k 1} {$k < $columns} {incr k 2} {
            lappend column($k) [lindex $words $k]
        }
    }

    if {![llength $time]} {
        error "$path: empty file"
    }
    if {[llength $time] < 3} {
        error "$path: [llength $time] rows, at least 3 needed"
    }

    set values {}
    for {set k 1} {$k < $columns} {incr k 2} {
        lappend values $column($k)
    }
    return [dict create time $time values $values]
}

# ----------------------------------------------------------------------
# Crossings and period
# ----------------------------------------------------------------------

proc measure::crossings {time values args} {
    set options [Options {-level 0.0 -edge rise} $args]
    set level [Number [dict get $options -level] -level]
    set edge  [dict get $options -edge]
    if {$edge ni {rise fall}} {
        error "-edge must be rise or fall, got \"$edge\""
    }
    if {[llength $time] != [llength $values]} {
        error "[llength $time] time points but [llength $values] values"
    }

    # A sample exactly on the level counts as above it, so rise and fall alternate
    set result {}
    set rise [expr {$edge eq "rise"}]
    foreach t $time v $values {
        if {[info exists last_t]} {
            if {$rise ? ($last_v < $level && $v >= $level)
                      : ($last_v >= $level && $v < $level)} {
                lappend result [expr {$last_t + ($level - $last_v) * ($t - $last_t) / ($v - $last_v)}]
            }
        }
        set last_t $t
        set last_v $v
    }
    return $result
}

proc measure::period {time values args} {
    variable period_defaults
    set options    [Options $period_defaults $args]
    set level      [Number [dict get $options -level] -level]
    set discard    [Number [dict get $options -discard] -discard]
    set resolution [Number [dict get $options -resolution] -resolution]
    set cycles     [dict get $options -cycles]
    if {![regexp {^[1-9][0-9]*$} $cycles] || $cycles % 2} {
        error "-cycles must be an even count of at least 2, got \"$cycles\""
    }
    if {$resolution <= 0} {
        error "-resolution must be positive, got $resolution"
    }

    set edges {}
    foreach t [crossings $time $values -level $level -edge rise] {
        if {$t >= $discard} {
            lappend edges $t
        }
    }
    set needed [expr {$cycles + 1}]
    if {[llength $edges] < $needed} {
        error "truncated: $needed crossings needed after [format %.6g $discard] s, found [llength $edges]"
    }

    # Settling check over the two half windows
    set half   [expr {$cycles / 2}]
    set start  [lindex $edges 0]
    set middle [lindex $edges $half]
    set end    [lindex $edges $cycles]
    set first  [expr {($middle - $start) / $half}]
    set second [expr {($end - $middle) / $half}]
    set drift  [expr {abs($second - $first)}]
    set limit  [expr {$resolution / 10.0}]
    if {$drift > $limit} {
        error [format "still settling: half-window periods %.6e and %.6e s differ by %.3e s, limit %.3e s" \
                   $first $second $drift $limit]
    }

    set period [expr {($end - $start) / $cycles}]
    return [dict create \
        period      $period \
        frequency   [expr {1.0 / $period}] \
        first_half  $first \
        second_half $second \
        cycles      $cycles]
}

# Runs of a stepped control column that hold one level, as {level start stop}.
# Samples on a ramp between levels belong to no run, and runs shorter than
# -shortest are ramps too.
proc measure::plateaus {time values args} {
    set options   [Options {-tolerance 1e-6 -shortest 1e-7} $args]
    set tolerance [Number [dict get $options -tolerance] -tolerance]
    set shortest  [Number [dict get $options -shortest] -shortest]
    if {[llength $time] != [llength $values]} {
        error "[llength $time] time points but [llength $values] values"
    }

    set runs {}
    set level ""
    foreach t $time v $values {
        if {$level ne "" && abs($v - $level) <= $tolerance} {
            set stop $t
            continue
        }
        if {$level ne "" && $stop - $start >= $shortest} {
            lappend runs [list $level $start $stop]
        }
        set level $v
        set start $t
        set stop  $t
    }
    if {$level ne "" && $stop - $start >= $shortest} {
        lappend runs [list $level $start $stop]
    }
    if {![llength $runs]} {
        error "no level held for [format %.3g $shortest] s or longer"
    }
    return $runs
}

# ----------------------------------------------------------------------
# Transfer figures
# ----------------------------------------------------------------------

proc measure::fit {xs ys} {
    set pairs [Pairs $xs $ys 2]
    set xs [lmap pair $pairs {lindex $pair 0}]
    set ys [lmap pair $pairs {lindex $pair 1}]
    if {[lindex $xs 0] == [lindex $xs end]} {
        error "all x values are equal, no line can be fitted"
    }

    # centred on the mean of x, so the columns stay apart
    set mean_x [Mean $xs]
    set rows [lmap x $xs {list 1.0 [expr {$x - $mean_x}]}]
    lassign [math::linearalgebra::leastSquaresSVD $rows $ys] centre slope
    return [dict create slope $slope intercept [expr {$centre - $slope * $mean_x}]]
}

proc measure::sensitivity {rs freqs} {
    set line   [fit $rs $freqs]
    set mean_f [Mean $freqs]
    if {$mean_f == 0} {
        error "mean frequency is zero"
    }
    return [expr {abs([dict get $line slope] * [Mean $rs] / $mean_f)}]
}

proc measure::nonlinearity {xs ys} {
    set pairs [Pairs $xs $ys 3]
    set line  [fit $xs $ys]
    set slope     [dict get $line slope]
    set intercept [dict get $line intercept]
    set span [expr {abs($slope) * ([lindex $pairs end 0] - [lindex $pairs 0 0])}]
    if {$span == 0} {
        error "fitted line is flat, nonlinearity is undefined"
    }

    set worst 0.0
    foreach pair $pairs {
        lassign $pair x y
        set worst [expr {max($worst, abs($y - ($intercept + $slope * $x)))}]
    }
    return [expr {100.0 * $worst / $span}]
}

# ----------------------------------------------------------------------
# Worst case and code steps
# ----------------------------------------------------------------------

proc measure::worst {values args} {
    set by [dict get [Options {-by max} $args] -by]
    if {$by ni {max min absmax}} {
        error "-by must be max, min or absmax, got \"$by\""
    }
    if {![llength $values]} {
        error "no values given"
    }

    set index 0
    foreach value $values {
        set number [Number $value value]
        set key [switch -- $by {
            max     {expr {$number}}
            min     {expr {-$number}}
            absmax  {expr {abs($number)}}
        }]
        if {![info exists best] || $key > $best} {
            set best   $key
            set result [dict create value $value index $index]
        }
        incr index
    }
    return $result
}

proc measure::steps {codes freqs} {
    if {[llength $codes] != [llength $freqs]} {
        error "[llength $codes] codes but [llength $freqs] frequencies"
    }
    set pairs {}
    foreach code $codes freq $freqs {
        if {![regexp {^-?(0|[1-9][0-9]*)$} $code]} {
            error "code must be a decimal integer, got \"$code\""
        }
        lappend pairs [list $code [Number $freq frequency]]
    }
    set pairs [lsort -integer -index 0 $pairs]

    set last ""
    foreach pair $pairs {
        lassign $pair code freq
        if {$last ne ""} {
            lassign $last last_code last_freq
            if {$code == $last_code} {
                error "code $code given twice"
            }
            if {$code == $last_code + 1} {
                set low [expr {min(abs($freq), abs($last_freq))}]
                if {$low == 0} {
                    error "zero frequency at code [expr {abs($freq) == 0 ? $code : $last_code}]"
                }
                set step [expr {100.0 * abs($freq - $last_freq) / $low}]
                if {![info exists result] || $step > [dict get $result max_step_pct]} {
                    set result [dict create max_step_pct $step pair [list $last_code $code]]
                }
            }
        }
        set last $pair
    }
    if {![info exists result]} {
        error "no adjacent codes among [lsort -integer [lmap pair $pairs {lindex $pair 0}]]"
    }
    return $result
}
