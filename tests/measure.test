# ----------------------------------------------------------------------
# measure.test    Tests for the measurement library and command
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set cases   [file join $here cases]
set command [file join $here .. tools measure]
source [file join $here .. tools measure.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
configure {*}$argv

set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Uneven steps around a nominal step, repeatable from run to run
proc sample_times {duration {step 25e-12}} {
    set times {}
    set t 0.0
    for {set i 0} {$t <= $duration} {incr i} {
        lappend times $t
        set t [expr {$t + $step * (0.8 + 0.4 * fmod($i * 0.6180339887, 1.0))}]
    }
    return $times
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc run_command {args} {
    set errors [makeFile {} command.err]
    set chan [open |[list $::command {*}$args 2> $errors] r]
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
    return [list $status $out $err]
}

# Differential wave file, 0.9 V common mode, 20 MHz
proc pair_file {name duration} {
    set rows {}
    foreach t [sample_times $duration 100e-12] {
        set s [expr {0.5 * sin(2 * $::pi * 20e6 * $t - 1.0)}]
        lappend rows [format "% .10e  % .10e  % .10e  % .10e" $t [expr {0.9 + $s}] $t [expr {0.9 - $s}]]
    }
    return [makeFile [join $rows \n] $name]
}

# Quadratic a + b x + c x^2 on nine points over [-2, 2]
set quadratic_a  1.0
set quadratic_b  2.0
set quadratic_c  0.05
set quadratic_xs {-2.0 -1.5 -1.0 -0.5 0.0 0.5 1.0 1.5 2.0}
set quadratic_ys [lmap x $quadratic_xs {
    expr {$quadratic_a + $quadratic_b * $x + $quadratic_c * $x * $x}
}]

# On this symmetric grid the fitted slope is b and the intercept is
# a + c mean(x^2) = a + 5c/3, so the residuals are c (x^2 - 5/3). The
# worst is 7c/3 at x = +-2 and the fitted span is 4b, which gives
# 100 (7c/3) / (4b) = 175c/(3b) percent.
set quadratic_pct [expr {175.0 * $quadratic_c / (3.0 * $quadratic_b)}]

# ----------------------------------------------------------------------
# Wave files
# ----------------------------------------------------------------------

test read_wave-1.1 {two vectors from the 2nd and 4th columns, repeated time kept} -body {
    set wave [measure::read_wave [file join $cases repeated.txt]]
    list [llength [dict get $wave time]] [llength [dict get $wave values]] \
        [lindex [dict get $wave time] 3] [lindex [dict get $wave time] 4] \
        [lindex [dict get $wave values] 0 0] [lindex [dict get $wave values] 1 0]
} -result {9 2 3.0000000000e-09 3.0000000000e-09 4.7926450760e-01 1.3207354924e+00}

test read_wave-1.2 {one vector} -setup {
    set path [makeFile "0 1\n1e-9 -1\n2e-9 1.5\n" single.txt]
} -body {
    dict get [measure::read_wave $path] values
} -cleanup {
    removeFile single.txt
} -result {{1 -1 1.5}}

test read_wave-2.1 {missing file} -body {
    measure::read_wave [file join $cases missing.txt]
} -returnCodes error -match glob -result {*missing.txt: no such file}

test read_wave-2.2 {empty file} -body {
    measure::read_wave [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty.txt: empty file}

test read_wave-2.3 {fewer than three rows} -body {
    measure::read_wave [file join $cases short.txt]
} -returnCodes error -match glob -result {*short.txt: 2 rows, at least 3 needed}

test read_wave-2.4 {word in a number} -body {
    measure::read_wave [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:5: "6.61x5298796e-01" is not a decimal number}

test read_wave-2.5 {nan written for a failed point} -body {
    measure::read_wave [file join $cases nan.txt]
} -returnCodes error -match glob -result {*nan.txt:6: "nan" is not a decimal number}

test read_wave-2.6 {last line cut} -body {
    measure::read_wave [file join $cases cut.txt]
} -returnCodes error -match glob -result {*cut.txt:8: 3 columns instead of 4, line cut or garbled}

test read_wave-2.7 {decreasing time} -body {
    measure::read_wave [file join $cases decreasing.txt]
} -returnCodes error -match glob -result {*decreasing.txt:6: time 4.0000000000e-09 is earlier than 5.0000000000e-09}

test read_wave-2.8 {odd column count} -setup {
    set path [makeFile "0 1 0\n1 2 1\n2 3 2\n" odd.txt]
} -body {
    measure::read_wave $path
} -cleanup {
    removeFile odd.txt
} -returnCodes error -match glob -result {*odd.txt:1: 3 columns, expected time and value pairs}

test read_wave-2.9 {integer with a leading zero} -setup {
    set path [makeFile "0 1\n1 010\n2 3\n" octal.txt]
} -body {
    measure::read_wave $path
} -cleanup {
    removeFile octal.txt
} -returnCodes error -match glob -result {*octal.txt:2: "010" is not a decimal number}

test make_cases-1.1 {committed cases match their generator} -setup {
    set folder [makeDirectory generated]
} -body {
    exec [info nameofexecutable] [file join $cases make_cases.tcl] $folder
    set differ {}
    foreach path [lsort [glob -directory $folder *.txt]] {
        set name [file tail $path]
        foreach file [list $path [file join $cases $name]] {
            set chan [open $file rb]
            set content($file) [read $chan]
            close $chan
        }
        if {$content($path) ne $content([file join $cases $name])} {
            lappend differ $name
        }
    }
    list [llength [glob -directory $folder *.txt]] $differ
} -cleanup {
    removeDirectory generated
} -result {8 {}}

# ----------------------------------------------------------------------
# Crossings and period
# ----------------------------------------------------------------------

# Rising edges at (k + 1/6) T and falling edges at (k + 2/3) T
set times  [sample_times 500e-9]
set values [lmap t $times {expr {sin(2 * $pi * 20e6 * $t - $pi / 3)}}]

test crossings-1.1 {first rising and falling edges of a sine} -body {
    set rises [measure::crossings $times $values -edge rise]
    set falls [measure::crossings $times $values -edge fall]
    list [near [lindex $rises 0] [expr {50e-9 / 6}] 5e-15] \
         [near [lindex $falls 0] [expr {50e-9 * 2 / 3}] 5e-15] \
         [llength $rises] [llength $falls]
} -result {1 1 10 10}

test crossings-1.2 {rise and fall give one period, half a period apart} -body {
    set rises [measure::crossings $times $values]
    set falls [measure::crossings $times $values -edge fall]
    set rise_period [expr {([lindex $rises end] - [lindex $rises 0]) / 9}]
    set fall_period [expr {([lindex $falls end] - [lindex $falls 0]) / 9}]
    set offsets [lmap rise $rises fall $falls {
        near [expr {$fall - $rise}] 25e-9 5e-15
    }]
    list [near $rise_period 50e-9 5e-15] [near $fall_period $rise_period 5e-15] \
         [lsort -unique $offsets]
} -result {1 1 1}

test crossings-1.3 {level follows a common-mode offset} -body {
    set shifted [lmap value $values {expr {0.9 + 0.5 * $value}}]
    set rises [measure::crossings $times $shifted -level 0.9]
    near [lindex $rises 0] [expr {50e-9 / 6}] 5e-15
} -result 1

test crossings-2.1 {bad edge name} -body {
    measure::crossings $times $values -edge both
} -returnCodes error -result {-edge must be rise or fall, got "both"}

test period-1.1 {20.0 MHz sine} -body {
    set times  [sample_times 600e-9]
    set values [lmap t $times {expr {sin(2 * $pi * 20.0e6 * $t + 0.3)}}]
    set result [measure::period $times $values]
    list [near [dict get $result period] 50e-9 5e-12] \
         [near [dict get $result frequency] 20.0e6 2e3] \
         [dict get $result cycles]
} -result {1 1 10}

test period-1.2 {13.7 MHz sine with discard} -body {
    set times  [sample_times 1.8e-6]
    set values [lmap t $times {expr {sin(2 * $pi * 13.7e6 * $t)}}]
    set result [measure::period $times $values -discard 100e-9 -cycles 20]
    list [near [dict get $result frequency] 13.7e6 1.37e3] \
         [near [dict get $result first_half] [dict get $result second_half] 1e-13]
} -result {1 1}

test period-1.3 {square-ish wave at 55 % duty} -body {
    set times  [sample_times 600e-9]
    set offset [expr {sin(0.05 * $pi)}]
    set values [lmap t $times {expr {tanh(50 * (sin(2 * $pi * 20e6 * $t) + $offset))}}]
    set result [measure::period $times $values -discard 10e-9]
    set rise [lindex [measure::crossings $times $values] 0]
    set fall [lindex [measure::crossings $times $values -edge fall] 0]
    if {$fall < $rise} {
        set fall [lindex [measure::crossings $times $values -edge fall] 1]
    }
    list [near [dict get $result period] 50e-9 5e-12] \
         [near [expr {($fall - $rise) / 50e-9}] 0.55 1e-3]
} -result {1 1}

# f(t) = f0 (1 + 0.02 exp(-t / tau)) with tau = 50 ns
set settling_times  [sample_times 1.6e-6 100e-12]
set settling_values [lmap t $settling_times {
    expr {sin(2 * $pi * 20e6 * ($t + 0.02 * 50e-9 * (1 - exp(-$t / 50e-9))))}
}]

test period-1.4 {settled after the discard time} -body {
    set result [measure::period $settling_times $settling_values -discard 1e-6]
    near [dict get $result period] 50e-9 5e-12
} -result 1

test period-2.1 {frequency drifting 1 % over the window} -body {
    set times  [sample_times 600e-9]
    set values [lmap t $times {
        expr {sin(2 * $pi * 20e6 * ($t + 0.01 * $t * $t / (2 * 600e-9)))}
    }]
    measure::period $times $values
} -returnCodes error -match glob -result {still settling: half-window periods * and * s differ by *}

test period-2.2 {exponentially settling frequency} -body {
    measure::period $settling_times $settling_values
} -returnCodes error -match glob -result {still settling: *}

test period-2.3 {too few crossings} -body {
    set times  [sample_times 300e-9]
    set values [lmap t $times {expr {sin(2 * $pi * 20e6 * $t - $pi / 3)}}]
    measure::period $times $values
} -returnCodes error -result {truncated: 11 crossings needed after 0 s, found 6}

test period-2.4 {too few crossings after the discard} -body {
    set times  [sample_times 600e-9]
    set values [lmap t $times {expr {sin(2 * $pi * 20e6 * $t - $pi / 3)}}]
    measure::period $times $values -discard 100e-9
} -returnCodes error -result {truncated: 11 crossings needed after 1e-07 s, found 10}

test period-2.5 {odd cycle count} -body {
    measure::period {0 1 2} {-1 1 -1} -cycles 5
} -returnCodes error -result {-cycles must be an even count of at least 2, got "5"}

# ----------------------------------------------------------------------
# Transfer figures
# ----------------------------------------------------------------------

# Control column: -1 % from 0 to 2 us, a 10 ns ramp, +1 % to 3 us, then a
# ramp to 0 that lasts 50 ns and a plateau of 0 that is too short to read
set control_times {}
set control_values {}
foreach t [sample_times 3.12e-6 1e-9] {
    lappend control_times $t
    lappend control_values [expr {
        $t < 2e-6     ? -0.01 :
        $t < 2.01e-6  ? -0.01 + 0.02 * ($t - 2e-6) / 10e-9 :
        $t < 3e-6     ? 0.01 :
        $t < 3.05e-6  ? 0.01 - 0.01 * ($t - 3e-6) / 50e-9 : 0.0}]
}

test plateaus-1.1 {two levels, ramps and a short run left out} -body {
    set runs [measure::plateaus $control_times $control_values]
    list [llength $runs] [lindex $runs 0 0] [lindex $runs 1 0] \
         [near [lindex $runs 0 1] 0 1e-15] [near [lindex $runs 0 2] 2e-6 1.3e-9] \
         [near [lindex $runs 1 1] 2.01e-6 1.3e-9] [near [lindex $runs 1 2] 3e-6 1.3e-9]
} -result {2 -0.01 0.01 1 1 1 1}

test plateaus-1.2 {a shorter limit keeps the last level} -body {
    set runs [measure::plateaus $control_times $control_values -shortest 50e-9]
    list [llength $runs] [lindex $runs end 0]
} -result {3 0.0}

test plateaus-2.1 {a ramp alone holds no level} -body {
    set values [lmap t $control_times {expr {$t * 1e4}}]
    measure::plateaus $control_times $values
} -returnCodes error -result {no level held for 1e-07 s or longer}

test plateaus-2.2 {unequal lengths} -body {
    measure::plateaus {0 1 2} {0 0}
} -returnCodes error -result {3 time points but 2 values}

test fit-1.1 {exact line} -body {
    set line [measure::fit {0 1 2 3} {3 1 -1 -3}]
    list [near [dict get $line slope] -2 1e-12] [near [dict get $line intercept] 3 1e-12]
} -result {1 1}

test fit-2.1 {one point} -body {
    measure::fit {1} {2}
} -returnCodes error -result {at least 2 points needed, got 1}

test fit-2.2 {unequal lengths} -body {
    measure::fit {1 2 3} {1 2}
} -returnCodes error -result {3 x values but 2 y values}

test fit-2.3 {all x equal} -body {
    measure::fit {0.1 0.1 0.1} {1 2 3}
} -returnCodes error -result {all x values are equal, no line can be fitted}

test nonlinearity-1.1 {known quadratic} -body {
    set pct [measure::nonlinearity $quadratic_xs $quadratic_ys]
    near $pct $quadratic_pct 1e-9
} -result 1

test nonlinearity-1.2 {reversed and shuffled points give the same figure} -body {
    set pct [measure::nonlinearity $quadratic_xs $quadratic_ys]
    set order {4 8 0 6 2 7 1 5 3}
    list \
        [expr {$pct == [measure::nonlinearity [lreverse $quadratic_xs] [lreverse $quadratic_ys]]}] \
        [expr {$pct == [measure::nonlinearity [lmap i $order {lindex $quadratic_xs $i}] \
                                              [lmap i $order {lindex $quadratic_ys $i}]]}]
} -result {1 1}

test nonlinearity-1.3 {straight line} -body {
    near [measure::nonlinearity {1 2 3 4} {10 8 6 4}] 0 1e-9
} -result 1

test nonlinearity-2.1 {two points} -body {
    measure::nonlinearity {1 2} {3 4}
} -returnCodes error -result {at least 3 points needed, got 2}

# f = k R^-s around 10 kOhm
set sensitivity_rs    {9500 9750 10000 10250 10500}
set sensitivity_freqs [lmap r $sensitivity_rs {expr {20e6 * ($r / 10e3) ** -0.33}}]

test sensitivity-1.1 {power law recovered, falling f is positive} -body {
    set s [measure::sensitivity $sensitivity_rs $sensitivity_freqs]
    list [expr {$s > 0}] [near $s 0.33 1e-3]
} -result {1 1}

test sensitivity-1.2 {reversed order} -body {
    expr {[measure::sensitivity $sensitivity_rs $sensitivity_freqs]
          == [measure::sensitivity [lreverse $sensitivity_rs] [lreverse $sensitivity_freqs]]}
} -result 1

test sensitivity-1.3 {two-point figure} -body {
    set expected [expr {(0.1e6 / 100.0) * (20100.0 / 2) / (39.9e6 / 2)}]
    near [measure::sensitivity {10000 10100} {20e6 19.9e6}] $expected 1e-12
} -result 1

# ----------------------------------------------------------------------
# Worst case and code steps
# ----------------------------------------------------------------------

test worst-1.1 {largest value in both orders} -body {
    list [measure::worst {3 -7 5 1}] [measure::worst {1 5 -7 3}]
} -result {{value 5 index 2} {value 5 index 1}}

test worst-1.2 {smallest and largest magnitude} -body {
    list [dict get [measure::worst {3 -7 5 1} -by min] value] \
         [dict get [measure::worst {1 5 -7 3} -by min] value] \
         [dict get [measure::worst {3 -7 5 1} -by absmax] value] \
         [dict get [measure::worst {1 5 -7 3} -by absmax] value]
} -result {-7 -7 -7 -7}

test worst-2.1 {empty list} -body {
    measure::worst {}
} -returnCodes error -result {no values given}

test steps-1.1 {largest adjacent step, gap ignored, both orders} -body {
    set codes {0 1 2 3 5 6}
    set freqs {100 101 100 110 200 202}
    set forward [measure::steps $codes $freqs]
    set reverse [measure::steps [lreverse $codes] [lreverse $freqs]]
    list [near [dict get $forward max_step_pct] 10.0 1e-9] [dict get $forward pair] \
         [expr {$forward eq $reverse}]
} -result {1 {2 3} 1}

test steps-2.1 {no adjacent codes} -body {
    measure::steps {0 2 4} {1 2 3}
} -returnCodes error -result {no adjacent codes among 0 2 4}

test steps-2.2 {code given twice} -body {
    measure::steps {0 1 1} {1 2 3}
} -returnCodes error -result {code 1 given twice}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

test command-1.1 {period of a differential pair} -setup {
    set path [pair_file pair.txt 700e-9]
} -body {
    run_command period $path -column diff -prefix osc
} -cleanup {
    removeFile pair.txt
} -result [list 0 "osc_period_ns = 5.000000e+01\nosc_freq_mhz = 2.000000e+01\n" {}]

test command-1.2 {single-ended columns with a level} -setup {
    set path [pair_file pair.txt 700e-9]
} -body {
    list [run_command period $path -column 1 -level 0.9] \
         [lindex [run_command period $path -column 2 -level 0.9] 1]
} -cleanup {
    removeFile pair.txt
} -result [list [list 0 "period_ns = 5.000000e+01\nfreq_mhz = 2.000000e+01\n" {}] \
                "period_ns = 5.000000e+01\nfreq_mhz = 2.000000e+01\n"]

test command-1.3 {sensitivity, nonlinearity and steps} -body {
    set pairs {}
    foreach x $quadratic_xs y $quadratic_ys {
        lappend pairs $x $y
    }
    list [run_command sensitivity 10000 20e6 10100 19.9e6] \
         [run_command nonlinearity {*}$pairs] \
         [run_command steps 0 100 1 101 2 100 3 110 5 200 6 202]
} -result [list [list 0 "sensitivity = 5.037594e-01\n" {}] \
                [list 0 "nonlinearity_pct = 1.458333e+00\n" {}] \
                [list 0 "max_step_pct = 1.000000e+01\n" {}]]

test command-2.1 {truncated wave fails on both streams} -body {
    run_command period [file join $cases truncated.txt] -column diff
} -result [list 1 "Error: truncated: 11 crossings needed after 0 s, found 3\n" \
                   "Error: truncated: 11 crossings needed after 0 s, found 3\n"]

test command-2.2 {file faults} -body {
    lmap name {missing.txt empty.txt garbled.txt cut.txt decreasing.txt} {
        lassign [run_command period [file join $cases $name]] status out err
        list $status [string match "Error: *$name*" $out] [expr {$out eq $err}]
    }
} -result [lrepeat 5 {1 1 1}]

test command-2.3 {usage faults} -body {
    set path [file join $cases truncated.txt]
    lmap arguments [list \
        {} \
        {period} \
        {average 1 2} \
        {sensitivity 1 2 3} \
        {steps 0 1 2 3} \
        [list period $path -column 3] \
        [list period $path -cycles] \
    ] {
        lassign [run_command {*}$arguments] status out err
        list $status [string match "Error: *" $out] [llength [split [string trim $out] \n]]
    }
} -result [lrepeat 7 {1 1 1}]

cleanupTests
file delete -force $scratch
