#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ringpost.tcl    figures of the ring benches from their waveforms
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Ring benches step the sensor or the code inside one transient and write the
# stepped control beside the ring's differential. The ring starts on its limit
# cycle, so the first level is read after 1.5 us and every later one once
# settle has passed. The two half windows of a read must agree within a tenth
# of the bench's resolution.
set discard 1.5e-6
set settle  0.3e-6

# The linearity decks size their levels from the ring's own period, and at
# tt and ss_cold the ring holds its period to 0.25 ps from 0.3 us after
# start, so they discard 0.6 us only. At ff_hot the floating trim plates
# still creep there, and the settling check reports it.
array set discards {
    linearity       0.6e-6
    linearity_half  0.6e-6
}

# The switched-out trim plates float, so at 125 C the period creeps by up to
# 8 ps a microsecond. The sensitivity benches read their levels in the order
# -1 %, +1 %, -1 % and average the outer two, which removes a steady creep
# from the difference, so they allow it within a window.
array set resolutions {
    sensitivity        50e-12
    sensitivity_codes  50e-12
    linearity          5e-12
    linearity_half     5e-12
    pushing            20e-12
    trim               20e-12
    trim_ends          50e-12
    whole              50e-12
    trimmed            50e-12
}

# figures are printed only once every one of them is known
set figures {}
proc figure {name value} {
    lappend ::figures [format "%s = %.6e" $name $value]
}

proc wave {file} {
    return [measure::read_wave [file join $::env(SIGNOFF_DIR) $file]]
}

# frequency of one window of the differential, read up to stop
proc window_frequency {time diff start stop cycles} {
    set last [lsearch -sorted -real -bisect $time $stop]
    set result [measure::period [lrange $time 0 $last] [lrange $diff 0 $last] \
        -discard $start -cycles $cycles -resolution $::resolution]
    return [dict get $result frequency]
}

# {level frequency} for every level of the control column
proc levels {file cycles} {
    set wave [wave $file]
    set time [dict get $wave time]
    lassign [dict get $wave values] diff control
    if {$control eq ""} {
        error "$file has no control column"
    }
    set result {}
    foreach run [measure::plateaus $time $control] {
        lassign $run level start stop
        set offset [expr {[llength $result] ? $::settle : $::discard}]
        if {[catch {window_frequency $time $diff [expr {$start + $offset}] $stop $cycles} f]} {
            error "$file, level [format %.4g $level]: $f"
        }
        lappend result [list $level $f]
    }
    return $result
}

# one static level, read after the discard
proc ring {file cycles} {
    set wave [wave $file]
    set time [dict get $wave time]
    set diff [lindex [dict get $wave values] 0]
    return [window_frequency $time $diff $::discard [lindex $time end] $cycles]
}

# The swept value is in the file name, as in ring_c63.txt or ring_v1.62.txt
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

# sensitivity of a run that steps the strain to -1 %, +1 % and -1 % again
proc sensitivity_of {file} {
    set items [levels $file 16]
    if {[llength $items] != 3} {
        error "expected three sensor levels in $file, found [llength $items]"
    }
    lassign $items first middle last
    if {[lindex $first 0] != [lindex $last 0] || [lindex $first 0] >= [lindex $middle 0]} {
        error "expected the levels -, +, - in $file, read [lmap item $items {lindex $item 0}]"
    }
    set low [expr {2.0 / (1.0 / [lindex $first 1] + 1.0 / [lindex $last 1])}]
    set fs [list $low [lindex $middle 1]]
    set rs [list [expr {1.0 + [lindex $first 0]}] [expr {1.0 + [lindex $middle 0]}]]
    return [list [measure::sensitivity $rs $fs] $fs]
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

proc bench_sensitivity {} {
    lassign [sensitivity_of ring.txt] value fs
    figure freq_lo_mhz [expr {[lindex $fs 0] / 1e6}]
    figure freq_hi_mhz [expr {[lindex $fs 1] / 1e6}]
    figure sensitivity $value
}

proc bench_sensitivity_codes {} {
    foreach code {0 63} {
        lassign [sensitivity_of ring_c$code.txt] value fs
        figure freq_code${code}_mhz [expr {([lindex $fs 0] + [lindex $fs 1]) / 2e6}]
        figure sensitivity_code$code $value
    }
}

# The solver shortens every period by about (w*h)^2/12, which is common to
# all nine points and falls into the fitted line. The curve's shape is the
# second difference P(-2 %) + P(+2 %) - 2 P(0), and repeat_ps is its change
# at half the time step.
proc second_difference {items} {
    set periods [lmap item $items {expr {1.0 / [lindex $item 1]}}]
    return [expr {[lindex $periods 0] + [lindex $periods end] - 2.0 * [lindex $periods [expr {[llength $periods] / 2}]]}]
}

# nine levels of the sensor from -2 to +2 %
proc sweep_figures {file} {
    set items [levels $file 50]
    if {[llength $items] != 9} {
        error "expected nine sensor levels in $file, found [llength $items]"
    }
    set rs [lmap item $items {expr {1.0 + [lindex $item 0]}}]
    set periods [lmap item $items {expr {1.0 / [lindex $item 1]}}]
    figure span_ps [expr {abs([lindex $periods end] - [lindex $periods 0]) * 1e12}]
    figure curve_ps [expr {[second_difference $items] * 1e12}]
    figure nonlinearity_pct [measure::nonlinearity $rs $periods]
    return $items
}

proc bench_linearity {} {
    set items [sweep_figures ring.txt]
    set half [levels half.txt 30]
    if {[llength $half] != 3} {
        error "expected three sensor levels at half the step, found [llength $half]"
    }
    foreach item $half index {0 4 8} {
        set level [lindex $items $index 0]
        if {abs([lindex $item 0] - $level) > 1e-6} {
            error "half-step level [lindex $item 0] is not the sweep's level $level"
        }
    }
    figure repeat_ps [expr {abs([second_difference $half] - [second_difference $items]) * 1e12}]
}

# the whole sweep at half the step, recorded outside CI
proc bench_linearity_half {} {
    sweep_figures ring.txt
}

proc bench_pushing {} {
    set vs {}
    set fs {}
    foreach item [sweep ring_v*.txt v] {
        lappend vs [lindex $item 0]
        lappend fs [ring [lindex $item 1] 16]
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

# The trim deck writes its code, from the bit sources, as the control column
proc bench_trim {} {
    set codes {}
    set fs {}
    # Six cycles a code: over four, the step-placement scatter of one read
    # reached 2 ps between half windows in one mismatch sample at tt.
    foreach item [levels ring.txt 6] {
        lassign $item level f
        set code [expr {round($level)}]
        if {abs($level - $code) > 0.01 || $code < 0 || $code > 63} {
            error "control level $level is not a trim code"
        }
        lappend codes $code
        lappend fs $f
    }
    foreach code $codes f $fs {
        figure f${code}_mhz [expr {$f / 1e6}]
    }
    set top [lsearch -exact $codes 63]
    set bottom [lsearch -exact $codes 0]
    if {$top < 0 || $bottom < 0} {
        error "codes 63 and 0 are both needed, read $codes"
    }
    figure span_ratio [expr {[lindex $fs $top] / [lindex $fs $bottom]}]
    figure max_step_pct [dict get [measure::steps $codes $fs] max_step_pct]
}

# code 63 at 2.75 kOhm, then code 0 at 2.25 kOhm, in one transient
proc bench_trim_ends {} {
    set items [levels ring.txt 16]
    if {[llength $items] != 2} {
        error "expected two levels, found [llength $items]"
    }
    foreach item $items {
        lassign $item strain f
        if {$strain > 0} {
            figure f63_mhz [expr {$f / 1e6}]
        } else {
            figure f0_mhz [expr {$f / 1e6}]
        }
    }
}

# The beat comes from sampling, so each of its edges moves by up to one
# reference period. One beat cycle a half window, judged to 1 us. The whole
# and trimmed decks end on the third rising edge after the same start, so the
# cycle count here and theirs change together.
proc beat_of {file start} {
    set wave [wave $file]
    set values [lindex [dict get $wave values] 0]
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    if {$high - $low < 0.5} {
        error "the beat in $file never toggles"
    }
    set result [measure::period [dict get $wave time] $values \
        -level [expr {($high + $low) / 2.0}] -discard $start -cycles 2 -resolution 1e-6]
    return [dict get $result frequency]
}

proc bench_whole {} {
    figure ring_mhz [expr {[ring ring.txt 20] / 1e6}]
    figure beat_khz [expr {[beat_of beat.txt $::discard] / 1e3}]
}

# The search deck writes the trim code beside the beat, and the whole block
# is read once the last code has settled.
proc bench_trimmed {} {
    set wave [wave beat.txt]
    lassign [dict get $wave values] beat code
    if {$code eq ""} {
        error "beat.txt has no code column"
    }
    lassign [lindex [measure::plateaus [dict get $wave time] $code] end] level start
    set start [expr {$start + $::settle}]
    set ring [wave ring.txt]
    figure code [expr {round($level)}]
    figure ring_mhz [expr {[window_frequency [dict get $ring time] [lindex [dict get $ring values] 0] \
        $start [lindex [dict get $ring time] end] 20] / 1e6}]
    figure beat_khz [expr {[beat_of beat.txt $start] / 1e3}]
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
    puts "Error: usage: ringpost.tcl sensitivity|sensitivity_codes|linearity|linearity_half|pushing|startup|trim|trim_ends|whole|trimmed"
    exit 1
}
if {![info exists env(SIGNOFF_DIR)]} {
    puts "Error: SIGNOFF_DIR is not set"
    exit 1
}
if {[info exists resolutions($name)]} {
    set resolution $resolutions($name)
}
if {[info exists discards($name)]} {
    set discard $discards($name)
}
if {[catch {bench_$name} message]} {
    puts "Error: $name: $message"
    puts stderr "Error: $name: $message"
    exit 1
}
puts [join $figures \n]
