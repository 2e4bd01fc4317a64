# ----------------------------------------------------------------------
# ringpost.test    Tests for the ring bench figures
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here     [file dirname [file normalize [info script]]]
set ringpost [file join $here .. tools ringpost.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ringpost-test-[pid]]
file mkdir $scratch
configure {*}$argv

set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc sample_times {duration {step 0.2e-9}} {
    set times {}
    for {set i 0} {$i * $step <= $duration} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

# Ring differential at the frequency that the command prefix frequency
# gives for each time. The phase is summed, so a step leaves no jump.
proc ring_values {times frequency {amplitude 0.6}} {
    set values {}
    set phase 0.0
    set last [lindex $times 0]
    foreach t $times {
        set middle [expr {($t + $last) / 2.0}]
        set phase [expr {$phase + 2.0 * $::pi * [{*}$frequency $middle] * ($t - $last)}]
        lappend values [expr {$amplitude * sin($phase)}]
        set last $t
    }
    return $values
}

# linear between breakpoints {t value ...}, held after the last
proc pwl {points t} {
    foreach {t1 v1} [lrange $points 0 end-2] {t2 v2} [lrange $points 2 end] {
        if {$t < $t2} {
            return [expr {$t <= $t1 ? $v1 : $v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
        }
    }
    return [lindex $points end]
}

# wrdata layout, a time and a value column for each vector
proc write_wave {folder name times args} {
    set rows {}
    set index 0
    foreach t $times {
        set line {}
        foreach vector $args {
            append line [format " % .10e % .10e" $t [lindex $vector $index]]
        }
        lappend rows $line
        incr index
    }
    set handle [open [file join $folder $name] w]
    puts $handle [join $rows \n]
    close $handle
}

proc bench_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# {status figures stdout stderr}, figures as a dict
proc run_ringpost {bench folder {vdd 1.8}} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $vdd
    set errors [file join $folder ringpost.err]
    set chan [open |[list [info nameofexecutable] $::ringpost $bench 2> $errors] r]
    set out [read $chan]
    set status 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    set chan [open $errors]
    set err [read $chan]
    close $chan
    set figures {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $out $err]
}

# a failed run: non-zero status, one error line and no figures
proc failed {result} {
    lassign $result status figures out
    return [expr {$status != 0 && [dict size $figures] == 0
                  && [llength [split [string trim $out] \n]] == 1 && [string match "Error: *" $out]}]
}

# ----------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------

# The sensor steps -1 % and +1 % as in the deck, and the ring follows
# f = 20 MHz (1 + level)^-0.27.
set strain_points {0 -0.01 1.7e-6 -0.01 1.71e-6 0.01 3.2e-6 0.01}

proc sensor_ring {points exponent t} {
    set level [pwl $points $t]
    return [expr {20e6 * (1.0 + $level) ** (-$exponent)}]
}

proc sensitivity_case {name points exponent} {
    set folder [bench_folder $name]
    set times [sample_times 3.2e-6]
    write_wave $folder ring.txt $times \
        [ring_values $times [list sensor_ring $points $exponent]] \
        [lmap t $times {pwl $points $t}]
    return $folder
}

# the bench's figures worked out from the two ring frequencies
proc sensitivity_expected {exponent} {
    set low [expr {20e6 * 0.99 ** (-$exponent)}]
    set high [expr {20e6 * 1.01 ** (-$exponent)}]
    set value [expr {abs(($high - $low) / 0.02) * 1.0 / (($low + $high) / 2.0)}]
    return [list $low $high $value]
}

test sensitivity-1.1 {falling ring} -body {
    set folder [sensitivity_case sensitivity_falling $strain_points 0.27]
    lassign [run_ringpost sensitivity $folder] status figures
    lassign [sensitivity_expected 0.27] low high value
    list $status [lsort [dict keys $figures]] \
        [near [dict get $figures freq_lo_mhz] [expr {$low / 1e6}] 2e-5] \
        [near [dict get $figures freq_hi_mhz] [expr {$high / 1e6}] 2e-5] \
        [expr {[dict get $figures freq_lo_mhz] > [dict get $figures freq_hi_mhz]}] \
        [near [dict get $figures sensitivity] $value 2e-4] \
        [near $value 0.27 0.005]
} -result {0 {freq_hi_mhz freq_lo_mhz sensitivity} 1 1 1 1 1}

test sensitivity-1.2 {rising ring gives the same magnitude, frequencies kept in place} -body {
    set folder [sensitivity_case sensitivity_rising $strain_points -0.4]
    lassign [run_ringpost sensitivity $folder] status figures
    lassign [sensitivity_expected -0.4] low high value
    list $status \
        [near [dict get $figures freq_lo_mhz] [expr {$low / 1e6}] 2e-5] \
        [near [dict get $figures freq_hi_mhz] [expr {$high / 1e6}] 2e-5] \
        [expr {[dict get $figures freq_lo_mhz] < [dict get $figures freq_hi_mhz]}] \
        [near [dict get $figures sensitivity] $value 2e-4] \
        [near $value 0.4 0.01]
} -result {0 1 1 1 1 1}

test sensitivity-2.1 {levels +, - are refused} -body {
    set points {0 0.01 1.7e-6 0.01 1.71e-6 -0.01 3.2e-6 -0.01}
    set folder [sensitivity_case sensitivity_reversed $points 0.27]
    set result [run_ringpost sensitivity $folder]
    list [failed $result] [string match "*expected a rising sensor*" [lindex $result 2]]
} -result {1 1}

test sensitivity-2.2 {missing waveform} -body {
    set result [run_ringpost sensitivity [bench_folder sensitivity_missing]]
    list [failed $result] [string match "*ring.txt: no such file*" [lindex $result 2]]
} -result {1 1}

test sensitivity-2.3 {garbled waveform} -body {
    set folder [sensitivity_case sensitivity_garbled $strain_points 0.27]
    set path [file join $folder ring.txt]
    set handle [open $path]
    set lines [split [read -nonewline $handle] \n]
    close $handle
    lset lines 2000 [string replace [lindex $lines 2000] 5 5 x]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set result [run_ringpost sensitivity $folder]
    list [failed $result] [string match "*ring.txt:2001: * is not a decimal number*" [lindex $result 2]]
} -result {1 1}

test sensitivity-2.4 {no sensor column} -body {
    set folder [bench_folder sensitivity_one_column]
    set times [sample_times 3e-6]
    write_wave $folder ring.txt $times [ring_values $times {apply {t {return 20e6}}}]
    set result [run_ringpost sensitivity $folder]
    list [failed $result] [string match "*ring.txt has no control column*" [lindex $result 2]]
} -result {1 1}

# ----------------------------------------------------------------------
# Supply pushing
# ----------------------------------------------------------------------

proc pushing_case {name frequencies} {
    set folder [bench_folder $name]
    set times [sample_times 2.6e-6]
    foreach v {1.62 1.80 1.98} f $frequencies {
        if {$f ne ""} {
            write_wave $folder ring_v$v.txt $times [ring_values $times [list apply {{f t} {return $f}} $f]]
        }
    }
    return $folder
}

# worst of the two segments in %/V of the frequency at 1.8 V
proc pushing_expected {frequencies} {
    lassign $frequencies f1 f2 f3
    set low [expr {100.0 * ($f2 - $f1) / $f2 / 0.18}]
    set high [expr {100.0 * ($f3 - $f2) / $f2 / 0.18}]
    return [expr {abs($low) >= abs($high) ? $low : $high}]
}

test pushing-1.1 {rising, lower segment steeper} -body {
    set frequencies {19.9e6 20.0e6 20.05e6}
    lassign [run_ringpost pushing [pushing_case pushing_rising $frequencies]] status figures
    set expected [pushing_expected $frequencies]
    list $status [lsort [dict keys $figures]] [near $expected 2.7778 1e-4] \
        [near [dict get $figures pushing_signed_pct_per_v] $expected 2e-3] \
        [near [dict get $figures pushing_pct_per_v] $expected 2e-3]
} -result {0 {pushing_pct_per_v pushing_signed_pct_per_v} 1 1 1}

test pushing-1.2 {falling, upper segment steeper} -body {
    set frequencies {20.1e6 20.0e6 19.8e6}
    lassign [run_ringpost pushing [pushing_case pushing_falling $frequencies]] status figures
    set expected [pushing_expected $frequencies]
    list $status [near $expected -5.5556 1e-4] \
        [near [dict get $figures pushing_signed_pct_per_v] $expected 2e-3] \
        [near [dict get $figures pushing_pct_per_v] [expr {-$expected}] 2e-3]
} -result {0 1 1 1}

test pushing-2.1 {a supply missing} -body {
    set result [run_ringpost pushing [pushing_case pushing_two {19.9e6 20.0e6 {}}]]
    list [failed $result] [string match "*expected three supplies, found 2*" [lindex $result 2]]
} -result {1 1}

test pushing-2.2 {no waveform} -body {
    set result [run_ringpost pushing [bench_folder pushing_none]]
    list [failed $result] [string match "*no waveform ring_v*" [lindex $result 2]]
} -result {1 1}

test pushing-2.3 {ring cut short} -body {
    set folder [bench_folder pushing_short]
    set times [sample_times 1.2e-6]
    foreach v {1.62 1.80 1.98} {
        write_wave $folder ring_v$v.txt $times [ring_values $times {apply {t {return 20e6}}}]
    }
    set result [run_ringpost pushing $folder]
    list [failed $result] [string match "*truncated*" [lindex $result 2]]
} -result {1 1}

# ----------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------

# en rises at 0.2 us and ready at 0.4 us, and the swing then grows as
# 1 - 0.95 exp(-t / tau), reaching 80 % at cross. Each cross lies midway
# between two peaks of the 20 MHz ring, so the first peak above 80 % is
# 12.5 ns later.
proc startup_case {folder r cross} {
    set times [sample_times 3e-6]
    set vdd 1.8
    set enable [lmap t $times {pwl [list 0 0 0.2e-6 0 0.201e-6 $vdd] $t}]
    set ready [lmap t $times {pwl [list 0 0 0.4e-6 0 0.401e-6 $vdd] $t}]
    set t_ready 0.4005e-6
    set tau [expr {($cross - $t_ready) / log(0.95 / 0.2)}]
    set ring [ring_values $times {apply {t {return 20e6}}} 1.0]
    set diff [lmap t $times value $ring {
        expr {$value * ($t < $t_ready ? 0.05 : 1.0 - 0.95 * exp(-($t - $t_ready) / $tau))}
    }]
    write_wave $folder start_r$r.txt $times $diff $enable $ready
}

test startup-1.1 {enable to the first peak above 80 %, worst of two} -body {
    set folder [bench_folder startup_slow_2500]
    startup_case $folder 2500 0.7e-6
    startup_case $folder 2250 0.55e-6
    lassign [run_ringpost startup $folder] status figures
    list $status [lsort [dict keys $figures]] \
        [near [dict get $figures startup_us_r2500] [expr {0.7125 - 0.2005}] 1e-3] \
        [near [dict get $figures startup_us_r2250] [expr {0.5625 - 0.2005}] 1e-3] \
        [near [dict get $figures startup_us] [expr {0.7125 - 0.2005}] 1e-3] \
        [near [dict get $figures swing_v_r2500] 1.0 1e-3] \
        [near [dict get $figures swing_v_r2250] 1.0 1e-3]
} -result {0 {startup_us startup_us_r2250 startup_us_r2500 swing_v_r2250 swing_v_r2500} 1 1 1 1 1}

test startup-1.2 {worst of two, the other order} -body {
    set folder [bench_folder startup_slow_2250]
    startup_case $folder 2500 0.55e-6
    startup_case $folder 2250 0.7e-6
    lassign [run_ringpost startup $folder] status figures
    list $status \
        [near [dict get $figures startup_us_r2500] [expr {0.5625 - 0.2005}] 1e-3] \
        [near [dict get $figures startup_us_r2250] [expr {0.7125 - 0.2005}] 1e-3] \
        [near [dict get $figures startup_us] [expr {0.7125 - 0.2005}] 1e-3]
} -result {0 1 1 1}

test startup-2.1 {ready never rises} -body {
    set folder [bench_folder startup_not_ready]
    set times [sample_times 3e-6]
    set ring [ring_values $times {apply {t {return 20e6}}}]
    write_wave $folder start_r2500.txt $times $ring \
        [lmap t $times {expr {$t < 0.2e-6 ? 0.0 : 1.8}}] [lmap t $times {expr {0.0}}]
    set result [run_ringpost startup $folder]
    list [failed $result] [string match "*en or ready never rises*" [lindex $result 2]]
} -result {1 1}

test startup-2.2 {ring that never starts} -body {
    set folder [bench_folder startup_dead]
    set times [sample_times 3e-6]
    write_wave $folder start_r2500.txt $times [lmap t $times {expr {0.1}}] \
        [lmap t $times {expr {$t < 0.2e-6 ? 0.0 : 1.8}}] [lmap t $times {expr {$t < 0.4e-6 ? 0.0 : 1.8}}]
    set result [run_ringpost startup $folder]
    list [failed $result] [string match "*made 0 half cycles*" [lindex $result 2]]
} -result {1 1}

test startup-2.3 {no waveform} -body {
    failed [run_ringpost startup [bench_folder startup_none]]
} -result 1

# ----------------------------------------------------------------------
# Trim ends
# ----------------------------------------------------------------------

# code 63 with the sensor at +10 %, then code 0 at -10 %, as in the deck
proc trim_ends_case {name points frequencies {duration 4.3e-6}} {
    set folder [bench_folder $name]
    set times [sample_times $duration]
    lassign $frequencies first second
    write_wave $folder ring.txt $times \
        [ring_values $times [list apply {{first second t} {expr {$t < 2.5e-6 ? $first : $second}}} $first $second]] \
        [lmap t $times {pwl $points $t}]
    return $folder
}

test trim_ends-1.1 {code 63 first, named by the sensor's sign} -body {
    set folder [trim_ends_case trim_ends_63_first {0 0.1 2.5e-6 0.1 2.51e-6 -0.1} {29.5e6 20.2e6}]
    lassign [run_ringpost trim_ends $folder] status figures
    list $status [lsort [dict keys $figures]] \
        [near [dict get $figures f63_mhz] 29.5 2e-5] [near [dict get $figures f0_mhz] 20.2 2e-5]
} -result {0 {f0_mhz f63_mhz} 1 1}

test trim_ends-1.2 {code 0 first} -body {
    set folder [trim_ends_case trim_ends_0_first {0 -0.1 2.5e-6 -0.1 2.51e-6 0.1} {20.2e6 29.5e6}]
    lassign [run_ringpost trim_ends $folder] status figures
    list $status [near [dict get $figures f63_mhz] 29.5 2e-5] [near [dict get $figures f0_mhz] 20.2 2e-5]
} -result {0 1 1}

test trim_ends-2.1 {three levels} -body {
    set points {0 0.1 2.5e-6 0.1 2.51e-6 0.0 3.8e-6 0.0 3.81e-6 -0.1}
    set folder [trim_ends_case trim_ends_three $points {29.5e6 20.2e6} 5.2e-6]
    set result [run_ringpost trim_ends $folder]
    list [failed $result] [string match "*expected two levels, found 3*" [lindex $result 2]]
} -result {1 1}

test trim_ends-2.2 {missing waveform} -body {
    failed [run_ringpost trim_ends [bench_folder trim_ends_none]]
} -result 1

test trim_ends-2.3 {waveform cut inside a line} -body {
    set folder [trim_ends_case trim_ends_cut {0 0.1 2.5e-6 0.1 2.51e-6 -0.1} {29.5e6 20.2e6}]
    set path [file join $folder ring.txt]
    set handle [open $path]
    set text [read -nonewline $handle]
    close $handle
    set handle [open $path w]
    puts $handle [string range $text 0 end-18]
    close $handle
    set result [run_ringpost trim_ends $folder]
    list [failed $result] [string match "*line cut or garbled*" [lindex $result 2]]
} -result {1 1}

# ----------------------------------------------------------------------
# Trimmed
# ----------------------------------------------------------------------

# The search keeps code 12 at 1.0 us, and the beat's rising edges come at
# 1.5, 4.25 and 7.0 us (363.6 kHz), each falling edge half-way. Each beat
# edge dips the ring period by dip seconds, recovering with 0.4 us, as the
# running reference pulls the ring; ramp adds a linear creep of the period
# over the run.
set trimmed_period 49.113e-9
set trimmed_edges {0.125e-6 1.5e-6 2.875e-6 4.25e-6 5.625e-6 7.0e-6}

proc pulled_period {dip ramp t} {
    set period [expr {$::trimmed_period + $ramp * $t / 7.2e-6}]
    foreach edge $::trimmed_edges {
        if {$t >= $edge} {
            set since [expr {$t - $edge}]
        }
    }
    if {[info exists since]} {
        set period [expr {$period - $dip * exp(-$since / 0.4e-6)}]
    }
    return $period
}

proc trimmed_case {name dip ramp {rises {1.5e-6 4.25e-6 7.0e-6}}} {
    set folder [bench_folder $name]
    set times [sample_times 7.2e-6]
    set codes [lmap t $times {expr {$t < 1.0e-6 ? 11.0 : 12.0}}]
    write_wave $folder ring.txt $times \
        [ring_values $times [list apply {{dip ramp t} {expr {1.0 / [pulled_period $dip $ramp $t]}}} $dip $ramp]] \
        $codes
    set beat {}
    foreach t $times {
        set high 0
        foreach rise $rises {
            if {$t >= $rise && $t < $rise + 1.375e-6} {
                set high 1
            }
        }
        lappend beat [expr {$high ? 1.98 : 0.0}]
    }
    write_wave $folder beat.txt $times $beat $codes
    return $folder
}

# time-weighted mean frequency from 1.5 to 4.25 us
proc pulled_mean {dip} {
    set sum 0.0
    set step 1e-9
    for {set t 1.5e-6} {$t < 4.25e-6} {set t [expr {$t + $step}]} {
        set sum [expr {$sum + $step / [pulled_period $dip 0 [expr {$t + $step / 2}]]}]
    }
    return [expr {$sum / 2.75e-6}]
}

test trimmed-1.1 {ring read over the beat period that the beat is read from} -body {
    set folder [trimmed_case trimmed_pulled 8e-12 0]
    lassign [run_ringpost trimmed $folder 1.98] status figures
    list $status [dict get $figures code] \
        [near [dict get $figures beat_khz] [expr {1e-3 / 2.75e-6}] 0.01] \
        [near [dict get $figures ring_mhz] [expr {[pulled_mean 8e-12] / 1e6}] 2e-5]
} -result {0 1.200000e+01 1 1}

test trimmed-2.1 {one rising beat edge after the read starts} -body {
    set folder [trimmed_case trimmed_one_edge 8e-12 0 {1.5e-6}]
    set result [run_ringpost trimmed $folder 1.98]
    list [failed $result] [string match "*2 rising beat edges needed*found 1*" [lindex $result 2]]
} -result {1 1}

test trimmed-2.2 {ring still creeping over the beat period} -body {
    set folder [trimmed_case trimmed_creeping 0 20e-12]
    set result [run_ringpost trimmed $folder 1.98]
    list [failed $result] [string match "*still settling*" [lindex $result 2]]
} -result {1 1}

cleanupTests
file delete -force $scratch
