#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ringpost.tcl    figures of the ring benches from their waveforms
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Ring benches step the sensor or the code inside one transient and write the
# stepped control beside the ring's differential. The ring starts on its limit
# cycle and holds its period to 0.3 ps from 0.3 us after start, so the first
# level is read after 0.6 us and every later one once settle has passed. The
# two half windows of a read must agree within a tenth of the bench's
# resolution.
set discard 0.6e-6
set settle  0.3e-6

# Every ring bench allows 2 ps between the half windows of a read, a tenth
# of its resolution. At 400 ps the step placement alone moves a 3-cycle half
# window by up to 1.2 ps at ss_cold. The linearity bench reads 30 cycles and
# allows 1 ps, because at 100 ps and ss_cold the step placement moves single
# periods by 0.6 ps.
set resolution 20e-12
array set resolutions {
    linearity          10e-12
    linearity_half     10e-12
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
    foreach window [read_windows $time $control] {
        lassign $window level from stop
        if {[catch {window_frequency $time $diff $from $stop $cycles} f]} {
            error "$file, level [format %.4g $level]: $f"
        }
        lappend result [list $level $f]
    }
    return $result
}

# {level from stop} of every level of a stepped control column: the first is
# read after the discard, every later one once settle has passed
proc read_windows {time control} {
    set result {}
    foreach run [measure::plateaus $time $control] {
        lassign $run level start stop
        set offset [expr {[llength $result] ? $::settle : $::discard}]
        lappend result [list $level [expr {$start + $offset}] $stop]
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

# sensitivity of a run that steps the strain from -1 % to +1 %
proc sensitivity_of {file} {
    set items [levels $file 16]
    if {[llength $items] != 2} {
        error "expected two sensor levels in $file, found [llength $items]"
    }
    lassign $items low high
    if {[lindex $low 0] >= [lindex $high 0]} {
        error "expected a rising sensor in $file, read [lmap item $items {lindex $item 0}]"
    }
    set fs [list [lindex $low 1] [lindex $high 1]]
    set rs [list [expr {1.0 + [lindex $low 0]}] [expr {1.0 + [lindex $high 0]}]]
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
proc sweep_figures {file {cycles 30}} {
    set items [levels $file $cycles]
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
    set half {}
    foreach index {0 4 8} {
        set read [levels half_$index.txt 30]
        if {[llength $read] != 1} {
            error "half_$index.txt: expected one sensor level, found [llength $read]"
        }
        lappend half {*}$read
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
    sweep_figures ring.txt 50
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

# The trim deck writes its code, from the bit sources, as the control column.
# Its mismatch samples end after the carry codes, which come first.
set trim_carries {63 62 61 60 59 56 55 48 47 32 31}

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
    # A mismatch sample stops after the carry codes, so it gives no span.
    if {[lrange $codes 0 [llength $::trim_carries]-1] ne $::trim_carries} {
        error "the carry codes $::trim_carries are needed first, read $codes"
    }
    set bottom [lsearch -exact $codes 0]
    if {$bottom >= 0} {
        figure span_ratio [expr {[lindex $fs 0] / [lindex $fs $bottom]}]
    }
    figure max_step_pct [dict get [measure::steps $codes $fs] max_step_pct]
    figure plate_min_v [plate_floor plates.txt]
}

# Lowest level of any switched-out bottom plate, in every code's read window.
# plates.txt holds the code, then six plates for each of the six arrays.
proc plate_floor {file} {
    set wave [wave $file]
    set time [dict get $wave time]
    set columns [dict get $wave values]
    if {[llength $columns] != 37} {
        error "$file has [llength $columns] columns, expected the code and 36 plates"
    }
    set floor ""
    foreach window [read_windows $time [lindex $columns 0]] {
        lassign $window level from stop
        set first [lsearch -sorted -real -bisect $time $from]
        set last [lsearch -sorted -real -bisect $time $stop]
        set code [expr {round($level)}]
        foreach plate [lrange $columns 1 end] number [lrepeat 6 0 1 2 3 4 5] {
            if {($code >> $number) & 1} {
                set low [tcl::mathfunc::min {*}[lrange $plate $first+1 $last]]
                if {$floor eq "" || $low < $floor} {
                    set floor $low
                }
            }
        }
    }
    if {$floor eq ""} {
        error "$file has no switched-out plate in any read window"
    }
    return $floor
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
# reference period. One beat period is read, between the first two rising
# edges after start. The whole and trimmed decks end on the second rising
# edge after the same start, so the edge count here and theirs change
# together.
#
# The running reference pulls the ring: each time a reference edge meets a
# ring edge in the mixer, twice a beat period, the ring period dips by up to
# 8 ps and recovers over some tens of cycles. So the ring is read over the
# ring cycles of that same beat period, whole pulling cycles, and the
# settling check compares its two halves, each holding one meeting. A window
# of a fixed 20 cycles splits a pulling cycle at a place that moves with the
# phase of the reference.
proc beat_and_ring {start} {
    set wave [wave beat.txt]
    set values [lindex [dict get $wave values] 0]
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    if {$high - $low < 0.5} {
        error "the beat in beat.txt never toggles"
    }
    set edges [lmap t [measure::crossings [dict get $wave time] $values \
        -level [expr {($high + $low) / 2.0}] -edge rise] {expr {$t >= $start ? $t : [continue]}}]
    if {[llength $edges] < 2} {
        error "truncated: 2 rising beat edges needed after [format %.6g $start] s, found [llength $edges]"
    }
    lassign $edges from to

    set ring [wave ring.txt]
    set time [dict get $ring time]
    set diff [lindex [dict get $ring values] 0]
    set last [lsearch -sorted -real -bisect $time $to]
    set inside [llength [lmap t [measure::crossings [lrange $time 0 $last] [lrange $diff 0 $last] \
        -edge rise] {expr {$t >= $from ? $t : [continue]}}]]
    set cycles [expr {($inside - 1) / 2 * 2}]
    if {$cycles < 2} {
        error "one beat period holds $inside ring edges"
    }
    return [list [expr {1.0 / ($to - $from)}] [window_frequency $time $diff $from $to $cycles]]
}

proc bench_whole {} {
    lassign [beat_and_ring $::discard] beat ring
    figure ring_mhz [expr {$ring / 1e6}]
    figure beat_khz [expr {$beat / 1e3}]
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
    figure code [expr {round($level)}]
    lassign [beat_and_ring [expr {$start + $::settle}]] beat ring
    figure ring_mhz [expr {$ring / 1e6}]
    figure beat_khz [expr {$beat / 1e3}]
}

# mean period in count windows of 0.5 us from the rising edges, from start on
proc half_microseconds {edges start count} {
    set periods {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$start + 0.5e-6 * $k}]
        set inside [lmap t $edges {expr {$t >= $from && $t < $from + 0.5e-6 ? $t : [continue]}}]
        if {[llength $inside] < 3} {
            error "window at [format %.1f [expr {$from * 1e6}]] us has [llength $inside] edges"
        }
        lappend periods [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
    }
    return $periods
}

# Plate release, recorded outside CI: the period in 0.5 us windows after 31
# units are released at 2 us, the plates' levels, and the common-mode dip and
# limiter edges once the MSB is switched back in at 12 us.
proc bench_release {} {
    set wave [wave ring.txt]
    set time [dict get $wave time]
    set diff [lindex [dict get $wave values] 0]
    set edges [measure::crossings $time $diff -edge rise]
    set windows [half_microseconds $edges 2.5e-6 19]
    set tenths 5
    foreach period $windows {
        figure period_ps_[format %02d [incr tenths 5]] [expr {$period * 1e12}]
    }
    set final [lindex $windows end]
    figure drift_ps [expr {1e12 * max(abs([tcl::mathfunc::max {*}$windows] - $final), abs([tcl::mathfunc::min {*}$windows] - $final))}]

    # plates of reference stage 2, stage 1 and the sense stage
    set plates [dict get [wave plates.txt] values]
    set ptime [dict get [wave plates.txt] time]
    set rest [lsearch -sorted -real -bisect $ptime 11.5e-6]
    set stop [lsearch -sorted -real -bisect $ptime 12e-6]
    set low ""
    foreach plate $plates number [lrepeat 3 0 1 2 3 4 5] {
        if {$number == 5} {
            continue
        }
        set segment [lrange $plate $rest $stop]
        set floor [tcl::mathfunc::min {*}$segment]
        if {$low eq "" || $floor < $low} {
            set low $floor
        }
    }
    figure rest_min_v $low
    figure plate_max_v [tcl::mathfunc::max {*}[concat {*}$plates]]

    # common mode of stage 1 around the MSB's return, and the limiter's edges
    lassign [dict get [wave nodes.txt] values] sum clock r2p
    set ntime [dict get [wave nodes.txt] time]
    set before [lsearch -sorted -real -bisect $ntime 11.8e-6]
    set at [lsearch -sorted -real -bisect $ntime 12e-6]
    set low_before [expr {[tcl::mathfunc::min {*}[lrange $sum $before $at]] / 2.0}]
    set low_after [expr {[tcl::mathfunc::min {*}[lrange $sum $at end]] / 2.0}]
    figure cm_dip_v [expr {$low_before - $low_after}]
    # every ring period from the return on holds exactly one ring_clk edge
    set ticks [measure::crossings $ntime $clock -level [expr {$::env(SIGNOFF_VDD) / 2.0}] -edge rise]
    set rings [lmap t $edges {expr {$t >= 12e-6 ? $t : [continue]}}]
    set missed 0
    foreach from [lrange $rings 0 end-1] to [lrange $rings 1 end] {
        set inside [llength [lmap t $ticks {expr {$t >= $from && $t < $to ? $t : [continue]}}]]
        incr missed [expr {$inside != 1}]
    }
    figure missed_edges $missed
    figure node_max_v [tcl::mathfunc::max {*}$r2p]
}

# Floating plates of the first version, recorded outside CI: the period in
# 0.5 us windows from 1 us, started with the plates at 0 V (s0) and at their
# pumped level (s1), and its drift per microsecond over the last 4 us
proc bench_floating {} {
    foreach item [sweep ring_s*.txt s] {
        lassign $item run name
        set wave [wave $name]
        set time [dict get $wave time]
        lassign [dict get $wave values] diff plate
        set periods [half_microseconds [measure::crossings $time $diff -edge rise] 1e-6 10]
        set run [expr {int($run)}]
        figure period_ps_s$run [expr {[lindex $periods end] * 1e12}]
        figure drift_ps_per_us_s$run [expr {([lindex $periods end] - [lindex $periods 2]) * 1e12 / 3.5}]
        set last [lsearch -sorted -real -bisect $time 5e-6]
        figure plate_mean_v_s$run [measure::Mean [lrange $plate $last end]]
    }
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
    puts "Error: usage: ringpost.tcl sensitivity|sensitivity_codes|linearity|linearity_half|pushing|startup|trim|trim_ends|whole|trimmed|release|floating"
    exit 1
}
if {![info exists env(SIGNOFF_DIR)]} {
    puts "Error: SIGNOFF_DIR is not set"
    exit 1
}
if {[info exists resolutions($name)]} {
    set resolution $resolutions($name)
}
if {[catch {bench_$name} message]} {
    puts "Error: $name: $message"
    puts stderr "Error: $name: $message"
    exit 1
}
puts [join $figures \n]
