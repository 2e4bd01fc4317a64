#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ringpost.tcl    figures of the ring benches from their waveforms
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Every ring bench discards the first 1.5 us and averages a fixed count of
# cycles. The resolution sets the settling check: the two half windows must
# agree within a tenth of it.
set discard 1.5e-6

# figures are printed only once every one of them is known
set figures {}
proc figure {name value} {
    lappend ::figures [format "%s = %.6e" $name $value]
}

proc ring {file cycles resolution {discard ""}} {
    if {$discard eq ""} {
        set discard $::discard
    }
    set path [file join $::env(SIGNOFF_DIR) $file]
    set wave [measure::read_wave $path]
    set result [measure::period [dict get $wave time] [lindex [dict get $wave values] 0] \
        -discard $discard -cycles $cycles -resolution $resolution]
    return [dict get $result frequency]
}

# The swept value is in the file name, as in ring_r2475.txt or ring_c63_r2750.txt
proc sweep {pattern key} {
    set found {}
    foreach path [glob -nocomplain -directory $::env(SIGNOFF_DIR) $pattern] {
        set name [file tail $path]
        if {![regexp "_${key}(\[0-9.\]+)\\.txt\$" $name -> value]} {
            error "can't read the $key value from $name"
        }
        lappend found [list $value $name]
    }
    if {![llength $found]} {
        error "no waveform $pattern in $::env(SIGNOFF_DIR)"
    }
    return [lsort -real -index 0 $found]
}

# At ff_hot the switched-out trim bits' floating bottom plates charge for
# microseconds after the start, through their drain junctions at each negative
# peak, and the period drifts with them. Pairs are read after 2 us to 20 ps
# each. Both runs of a pair start alike and share that drift, so their
# difference is far finer than the resolution of either.
proc sensitivity_of {pattern} {
    set rs {}
    set fs {}
    foreach item [sweep $pattern r] {
        lappend rs [lindex $item 0]
        lappend fs [ring [lindex $item 1] 20 20e-12 2e-6]
    }
    if {[llength $rs] != 2} {
        error "expected two resistances for $pattern, found [llength $rs]"
    }
    return [list [measure::sensitivity $rs $fs] $fs]
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

proc bench_sensitivity {} {
    lassign [sensitivity_of ring_r*.txt] value fs
    figure freq_lo_mhz [expr {[lindex $fs 0] / 1e6}]
    figure freq_hi_mhz [expr {[lindex $fs 1] / 1e6}]
    figure sensitivity $value
}

proc bench_sensitivity_codes {} {
    foreach code {0 63} {
        lassign [sensitivity_of ring_c${code}_r*.txt] value fs
        figure freq_code${code}_mhz [expr {([lindex $fs 0] + [lindex $fs 1]) / 2e6}]
        figure sensitivity_code$code $value
    }
}

# At 200 ps steps each crossing carries about 1.2 ps of solver noise. The
# 50-cycle mean holds about 0.04 ps of it, but the halves of 25 cycles differ
# by up to 0.32 ps, so the settling check runs at 5 ps. The solver's phase
# error is common to all nine points, and repeat_ps shows its size.
proc bench_linearity {} {
    set rs {}
    set periods {}
    foreach item [sweep ring_r*.txt r] {
        lappend rs [lindex $item 0]
        lappend periods [expr {1.0 / [ring [lindex $item 1] 50 5e-12]}]
    }
    if {[llength $rs] != 9} {
        error "expected nine resistances, found [llength $rs]"
    }

    # resolution: the middle point at half the step and twice the settling
    set middle [lindex $periods [lsearch -real [lmap item $rs {expr {$item}}] 2500]]
    set half [expr {1.0 / [ring half_r2500.txt 50 5e-12 3e-6]}]
    figure span_ps [expr {([lindex $periods end] - [lindex $periods 0]) * 1e12}]
    figure repeat_ps [expr {abs($half - $middle) * 1e12}]
    figure nonlinearity_pct [measure::nonlinearity $rs $periods]
}

proc bench_pushing {} {
    set vs {}
    set fs {}
    foreach item [sweep ring_v*.txt v] {
        lappend vs [lindex $item 0]
        lappend fs [ring [lindex $item 1] 20 20e-12 2e-6]
    }
    if {[llength $vs] != 3} {
        error "expected three supplies, found [llength $vs]"
    }

    # worst of the two segments, as a share of the frequency at 1.8 V
    set middle [lindex $fs 1]
    set slopes {}
    foreach {v1 v2} [list {*}[lrange $vs 0 1] {*}[lrange $vs 1 2]] {f1 f2} [list {*}[lrange $fs 0 1] {*}[lrange $fs 1 2]] {
        lappend slopes [expr {100.0 * ($f2 - $f1) / $middle / ($v2 - $v1)}]
    }
    set worst [dict get [measure::worst $slopes -by absmax] value]
    figure pushing_signed_pct_per_v $worst
    figure pushing_pct_per_v [expr {abs($worst)}]
}

proc bench_trim {} {
    uplevel #0 [list source [file join [file dirname [file normalize [info script]]] trim_schedule.tcl]]
    set wave [measure::read_wave [file join $::env(SIGNOFF_DIR) ring.txt]]
    set time [dict get $wave time]
    set diff [lindex [dict get $wave values] 0]
    if {[lindex $time end] < [trim_stop] * 0.999} {
        error "ring.txt ends at [lindex $time end] s, before the last code's window"
    }

    set codes {}
    set fs {}
    set index 0
    foreach code $::trim_codes {
        lassign [trim_window $index] start stop
        set first [lsearch -sorted -real -bisect $time $stop]
        set result [measure::period [lrange $time 0 $first] [lrange $diff 0 $first] \
            -discard $start -cycles $::trim_cycles -resolution 20e-12]
        lappend codes $code
        lappend fs [dict get $result frequency]
        incr index
    }
    foreach code $codes f $fs {
        figure f${code}_mhz [expr {$f / 1e6}]
    }
    set top [lsearch -exact $codes 63]
    set bottom [lsearch -exact $codes 0]
    figure span_ratio [expr {[lindex $fs $top] / [lindex $fs $bottom]}]
    figure max_step_pct [dict get [measure::steps $codes $fs] max_step_pct]
}

# The floating bottom plates of the switched-out trim bits drift for about a
# microsecond after the start at ff_hot, so these end points, which only
# need to clear 20.6 and 20.4 MHz, are read to 50 ps.
proc bench_trim_ends {} {
    figure f63_mhz [expr {[ring ring_c63_r2750.txt 16 50e-12] / 1e6}]
    figure f0_mhz [expr {[ring ring_c0_r2250.txt 16 50e-12] / 1e6}]
}

# The beat comes from sampling, so each of its edges moves by up to one
# reference period. Two beat cycles a half window, judged to 1 us.
proc beat_of {file} {
    set path [file join $::env(SIGNOFF_DIR) $file]
    set wave [measure::read_wave $path]
    set values [lindex [dict get $wave values] 0]
    set middle [expr {([tcl::mathfunc::max {*}$values] + [tcl::mathfunc::min {*}$values]) / 2.0}]
    if {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values] < 0.5} {
        error "the beat in $file never toggles"
    }
    set result [measure::period [dict get $wave time] $values \
        -level $middle -discard $::discard -cycles 2 -resolution 1e-6]
    return [dict get $result frequency]
}

proc bench_whole {} {
    figure ring_mhz [expr {[ring ring.txt 20 50e-12] / 1e6}]
    figure beat_khz [expr {[beat_of beat.txt] / 1e3}]
}

proc bench_trimmed {} {
    bench_whole
}

# Start-up: from en to the first half-cycle peak after which every peak of
# the differential stays above 80 % of the final swing
proc start_time {file vdd} {
    set wave [measure::read_wave [file join $::env(SIGNOFF_DIR) $file]]
    set time [dict get $wave time]
    lassign [dict get $wave values] diff enable ready
    set t_en [lindex [measure::crossings $time $enable -level [expr {$vdd / 2}]] 0]
    set t_ready [lindex [measure::crossings $time $ready -level [expr {$vdd / 2}]] 0]
    if {$t_en eq "" || $t_ready eq ""} {
        error "$file: en or ready never rises"
    }

    # peaks between zero crossings after the kick's release
    set zeros [lsort -real [concat [measure::crossings $time $diff -edge rise] [measure::crossings $time $diff -edge fall]]]
    set zeros [lmap t $zeros {expr {$t > $t_ready ? $t : [continue]}}]
    set peaks {}
    set index 0
    foreach start [lrange $zeros 0 end-1] stop [lrange $zeros 1 end] {
        set best 0.0
        set best_t $start
        while {$index < [llength $time] && [lindex $time $index] < $stop} {
            set t [lindex $time $index]
            if {$t >= $start && abs([lindex $diff $index]) > $best} {
                set best [expr {abs([lindex $diff $index])}]
                set best_t $t
            }
            incr index
        }
        lappend peaks [list $best_t $best]
    }
    if {[llength $peaks] < 10} {
        error "$file: the ring made [llength $peaks] half cycles after release"
    }

    set final [tcl::mathfunc::max {*}[lmap peak [lrange $peaks end-9 end] {lindex $peak 1}]]
    set settled [lindex $peaks end 0]
    foreach peak [lreverse $peaks] {
        if {[lindex $peak 1] < 0.8 * $final} {
            break
        }
        set settled [lindex $peak 0]
    }
    return [list [expr {($settled - $t_en) * 1e6}] $final]
}

proc bench_startup {} {
    set worst 0.0
    foreach item [sweep start_r*.txt r] {
        lassign [start_time [lindex $item 1] $::env(SIGNOFF_VDD)] value swing
        set r [expr {int([lindex $item 0])}]
        figure startup_us_r$r $value
        figure swing_v_r$r $swing
        set worst [expr {max($worst, $value)}]
    }
    figure startup_us $worst
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

set name [lindex $argv 0]
if {[info commands bench_$name] eq "" || [llength $argv] != 1} {
    puts "Error: usage: ringpost.tcl sensitivity|sensitivity_codes|linearity|pushing|startup|trim|trim_ends|whole|trimmed"
    exit 1
}
if {![info exists env(SIGNOFF_DIR)]} {
    puts "Error: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {bench_$name} message]} {
    puts "Error: $name: $message"
    puts stderr "Error: $name: $message"
    exit 1
}
puts [join $figures \n]
