#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model_bench.tcl    model fit and its check against the ring
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require math::linearalgebra

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools model_run.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts "Error: $name is not set"
        exit 1
    }
}
set dir    $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd    [measure::Number $env(SIGNOFF_VDD) SIGNOFF_VDD]
set temp   [measure::Number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]

proc fail {message} {
    puts "Error: model: $message"
    puts stderr "Error: model: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

# {code kohm}. The fit steps each trim bit alone from code 63 and takes three
# sensor values at both ends of the code range. The held-out points cover
# the sensor range and the codes between.
set fit_points {
    {63 2.50} {62 2.50} {61 2.50} {59 2.50} {55 2.50} {47 2.50} {31 2.50}
    {0 2.50} {0 2.25} {0 2.75} {63 2.75} {63 2.25} {32 2.50}
}
set held_points {
    {5 2.25} {58 2.30} {20 2.35} {44 2.45} {12 2.55} {36 2.60} {50 2.65}
    {27 2.75}
}
set calibrated_kohm {2.25 2.30 2.50 2.70 2.75}

# The supply point repeats the last fit point, at the power-up code, after a
# step of the supply towards the middle of its range, or up from there.
set supply_step [expr {$vdd < 1.9 ? 0.18 : -0.18}]

# Each read takes 4 cycles after 0.4 us, the calibration logic's hold-off
# after a code change, with the period bounded from the slowest corner (80 ns
# at code 0, 50 ns at code 63). At ss_cold a change that dumps 16 units and
# releases 32 left the period 25 ps short at 0.3 us. The first point and the
# supply point settle longer.
set cycles    4
set settle    0.4e-6
set first     0.8e-6
set supply_settle 0.6e-6
set ramp      1e-9

proc trim_units {code} {
    return [expr {63 - $code}]
}
proc read_time {code} {
    set period [expr {50e-9 * (1.0 + 0.6 * [trim_units $code] / 63.0)}]
    return [expr {($::cycles + 1.5) * $period}]
}

# {start read_from stop} of every point, the supply point last if asked
proc schedule {points supply} {
    set windows {}
    set t 0.0
    set index 0
    foreach point $points {
        set wait [expr {$index ? $::settle : $::first}]
        set stop [expr {$t + $wait + [read_time [lindex $point 0]]}]
        lappend windows [list $t [expr {$t + $wait}] $stop]
        set t $stop
        incr index
    }
    if {$supply} {
        set point [lindex $points end]
        set stop [expr {$t + $::supply_settle + [read_time [lindex $point 0]]}]
        lappend windows [list $t [expr {$t + $::supply_settle}] $stop]
    }
    return $windows
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc pwl {times values} {
    set words {}
    set last ""
    foreach t $times value $values {
        if {$last ne ""} {
            lappend words [format %.3fn [expr {$t * 1e9}]] $last
        }
        lappend words [format %.3fn [expr {($t + ($last eq "" ? 0 : $::ramp)) * 1e9}]] $value
        set last $value
    }
    return "pwl([join $words])"
}

# keeper boost for 150 ns at every point, the first at 10 ns
proc boost {starts} {
    set words [list 0 0]
    foreach t [concat 10e-9 [lrange $starts 1 end]] {
        foreach {at level} [list [expr {$t - $::ramp}] 0 $t {{vdd}} \
                [expr {$t + 150e-9}] {{vdd}} [expr {$t + 150e-9 + $::ramp}] 0] {
            lappend words [format %.3fn [expr {$at * 1e9}]] $level
        }
    }
    return "pwl([join $words])"
}

proc write_deck {stem points supply} {
    global env dir root
    set windows [schedule $points $supply]
    set starts [lmap window $windows {lindex $window 0}]
    set end [lindex $windows end 2]
    if {$supply} {
        lappend points [lindex $points end]
    }

    set deck [open [file join $dir $stem.sp] w]
    puts $deck "frisk-ring model points"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include [file join $root benches frisk_tb.spice]"
    puts $deck ".param rs=2500"
    puts $deck "vens ens 0 {vdd}"
    puts $deck "vref refs 0 0"
    puts $deck "vstrain strain 0 [pwl $starts [lmap point $points {
        format %.6g [expr {[lindex $point 1] / 2.5 - 1.0}]}]]"
    # the first code is set 10 ns after code 0, as the logic sets it
    set code_starts [concat 0 10e-9 [lrange $starts 1 end]]
    for {set bit 0} {$bit < 6} {incr bit} {
        puts $deck "vt$bit t${bit}s 0 [pwl $code_starts [concat 0 [lmap point $points {
            expr {([lindex $point 0] >> $bit) & 1 ? "{vdd}" : 0}}]]]"
    }
    puts $deck "vboosts boosts 0 [boost $starts]"
    puts $deck ".ic v(sense_p)=0.75 v(sense_n)=1.05"

    # codes and the sensor step inside one transient at 400 ps, because only
    # the model's agreement with the same runs is judged
    puts $deck ".control"
    puts $deck "set num_threads=1"
    puts $deck "save v(sense_p) v(sense_n)"
    if {$supply} {
        set step_at [lindex $windows end 0]
        puts $deck "stop when time = [format %.6g $step_at]"
        puts $deck "tran 400p [format %.6g $end]"
        puts $deck "alter vdd dc = [format %.4f [expr {$::vdd + $::supply_step}]]"
        puts $deck "resume"
    } else {
        puts $deck "tran 400p [format %.6g $end]"
    }
    puts $deck "wrdata $stem.txt v(sense_p)-v(sense_n)"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    return $windows
}

# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

set fit_windows  [write_deck fit $fit_points 1]
set held_windows [write_deck held $held_points 0]

# both decks at once, one thread each; stderr goes to a file of its own so
# that its notes never land inside a printed number
set runs {}
foreach stem {fit held} {
    set command [list ngspice -b $stem.sp > $stem.log 2> $stem.stderr]
    lappend runs $stem [open "|[list sh -c "cd [list $dir] && exec [join $command]"]" r]
}
foreach {stem pipe} $runs {
    read $pipe
    if {[catch {close $pipe} message]} {
        fail "ngspice failed on $stem.sp: $message; see [file join $dir $stem.log]"
    }
    set text ""
    foreach path [list $stem.log $stem.stderr] {
        set handle [open [file join $dir $path]]
        append text [read $handle] \n
        close $handle
    }
    set errors {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|^Undefined parameter|Unable to open|failed!}
    if {[regexp -line -- "^.*($errors).*\$" $text bad]} {
        fail "ngspice: $bad; see [file join $dir $stem.log]"
    }
}

# frequency of every window, with the ring benches' settling check of 2 ps
proc frequencies {stem windows} {
    set wave [measure::read_wave [file join $::dir $stem.txt]]
    set time [dict get $wave time]
    set diff [lindex [dict get $wave values] 0]
    set result {}
    set index 0
    foreach window $windows {
        lassign $window start from stop
        set last [lsearch -sorted -real -bisect $time $stop]
        if {[catch {measure::period [lrange $time 0 $last] [lrange $diff 0 $last] \
                -discard $from -cycles $::cycles -resolution 20e-12} period]} {
            fail "$stem.txt, point $index: $period"
        }
        lappend result [dict get $period frequency]
        incr index
    }
    return $result
}

set fit_freqs  [frequencies fit $fit_windows]
set held_freqs [frequencies held $held_windows]
set supply_freq [lindex $fit_freqs end]
set fit_freqs [lrange $fit_freqs 0 end-1]

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

# Parameters, in ns and kOhm: sense delay per kOhm, sense bow at +-10 %,
# reference stage delay, fixed delay, and the six trim weights. The period
# is 2 (1 + w.(1 - bits)) (a R + b x^2 + 2 r) + 2 d with x = (R/2.5 - 1)/0.1,
# bilinear in the weights and the delays, so Gauss-Newton steps solve the
# linearised problem by least squares on relative residuals.
set names {SENSE_NS_PER_KOHM SENSE_BOW_NS REF_STAGE_NS FIXED_NS
           TRIM_WEIGHT_0 TRIM_WEIGHT_1 TRIM_WEIGHT_2 TRIM_WEIGHT_3 TRIM_WEIGHT_4 TRIM_WEIGHT_5}

proc model_period {p code kohm} {
    lassign $p a b r d
    set load 0.0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {!(($code >> $bit) & 1)} {
            set load [expr {$load + [lindex $p [expr {4 + $bit}]]}]
        }
    }
    set x [expr {($kohm / 2.5 - 1.0) / 0.1}]
    return [expr {2.0 * (1.0 + $load) * ($a * $kohm + $b * $x * $x + 2.0 * $r) + 2.0 * $d}]
}

# partial derivatives of the period
proc model_gradient {p code kohm} {
    lassign $p a b r d
    set load 0.0
    set bits {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set in [expr {!(($code >> $bit) & 1)}]
        lappend bits $in
        if {$in} {
            set load [expr {$load + [lindex $p [expr {4 + $bit}]]}]
        }
    }
    set x [expr {($kohm / 2.5 - 1.0) / 0.1}]
    set delay [expr {$a * $kohm + $b * $x * $x + 2.0 * $r}]
    set scale [expr {2.0 * (1.0 + $load)}]
    set row [list [expr {$scale * $kohm}] [expr {$scale * $x * $x}] [expr {2.0 * $scale}] 2.0]
    foreach in $bits {
        lappend row [expr {$in ? 2.0 * $delay : 0.0}]
    }
    return $row
}

proc fit_model {points freqs} {
    set periods [lmap f $freqs {expr {1e9 / $f}}]

    # start from equal stages and binary weights over a span of 1.6
    set half [expr {[lindex $periods 0] / 2.0}]
    set p [list [expr {0.3 * $half / 2.5}] 0.0 [expr {0.35 * $half}] 0.0]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend p [expr {0.6 / 63.0 * (1 << $bit)}]
    }

    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set rows {}
        set residuals {}
        foreach point $points period $periods {
            lassign $point code kohm
            lappend rows [lmap g [model_gradient $p $code $kohm] {expr {$g / $period}}]
            lappend residuals [expr {1.0 - [model_period $p $code $kohm] / $period}]
        }
        set step [math::linearalgebra::leastSquaresSVD $rows $residuals]
        set p [lmap value $p change $step {expr {$value + $change}}]
        set largest 0.0
        foreach change $step value $p {
            set largest [expr {max($largest, abs($change) / max(abs($value), 1e-3))}]
        }
        if {$largest < 1e-9} {
            return $p
        }
    }
    fail "the fit did not converge in 50 steps"
}

set parameters [fit_model $fit_points $fit_freqs]
set fit_error 0.0
foreach point $fit_points f $fit_freqs {
    lassign $point code kohm
    set model_f [expr {1e9 / [model_period $parameters $code $kohm]}]
    set fit_error [expr {max($fit_error, abs($model_f / $f - 1.0) * 100.0)}]
}
set pushing [expr {($supply_freq / [lindex $fit_freqs end] - 1.0) / $supply_step}]

# parameter overrides for this corner, as the model's include file takes them
set macro FRISK_RING_[string toupper $corner]
set overrides [list [format ".VDD_FIT(%.4f)" $vdd] [format ".TEMP_FIT(%.1f)" $temp]]
foreach name $names value $parameters {
    lappend overrides [format ".%s(%.7g)" $name $value]
}
lappend overrides [format ".PUSHING_PER_V(%.6g)" $pushing]
set handle [open [file join $dir params.svh] w]
puts $handle "`define $macro \\\n    [join $overrides ", \\\n    "]"
puts $handle "`define FRISK_RING_FIT `$macro"
close $handle

# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

set handle [open [file join $dir points.txt] w]
foreach point $held_points {
    puts $handle "[lindex $point 0] [lindex $point 1]"
}
close $handle
set handle [open [file join $dir calibrated.txt] w]
puts $handle [join $calibrated_kohm \n]
close $handle

if {[catch {model_run $root $dir $vdd $temp} log]} {
    fail $log
}

set model_freqs {}
set calibrations {}
foreach line [split $log \n] {
    if {[regexp {^point (\d+) ([-+0-9.eE]+)$} $line -> index f]} {
        lappend model_freqs [measure::Number $f "model frequency"]
    } elseif {[regexp {^calibrated ([0-9.]+) code (\d+) lock (\d) no_lock (\d) cycles (\d+) beat_hz ([-+0-9.eE]+)$} \
            $line -> kohm code lock no_lock cycles beat]} {
        lappend calibrations [list $kohm $code $lock $no_lock $cycles [measure::Number $beat "beat"]]
    } elseif {[string trim $line] ne "" && ![string match "*\$finish*" $line]} {
        fail "model.log: unparsed line \"$line\""
    }
}
if {[llength $model_freqs] != [llength $held_points]} {
    fail "the model gave [llength $model_freqs] of [llength $held_points] held-out frequencies"
}
if {[llength $calibrations] != [llength $calibrated_kohm]} {
    fail "the model gave [llength $calibrations] of [llength $calibrated_kohm] calibrations"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set figures {}
set worst 0.0
foreach point $held_points f $held_freqs model_f $model_freqs {
    lassign $point code kohm
    set error [expr {($model_f / $f - 1.0) * 100.0}]
    set worst [expr {max($worst, abs($error))}]
    lappend figures [format "held_mhz_c%d_r%d = %.5f" $code [expr {round($kohm * 1000)}] [expr {$f / 1e6}]]
}
lappend figures [format "error_pct = %.4f" $worst]
lappend figures [format "fit_error_pct = %.4f" $fit_error]
lappend figures [format "pushing_pct_per_v = %.4f" [expr {100.0 * $pushing}]]
foreach name $names value $parameters {
    lappend figures [format "%s = %.6g" [string tolower $name] $value]
    set fitted($name) $value
}
lappend figures [format "msb_ratio = %.4f" [expr {$fitted(TRIM_WEIGHT_5) / $fitted(TRIM_WEIGHT_4)}]]

# A search that ends in no-lock leaves no calibrated beat, printed as 0 kHz.
foreach calibration $calibrations {
    lassign $calibration kohm code lock no_lock search_cycles beat
    set tag r[expr {round($kohm * 1000)}]
    lappend figures "code_$tag = $code"
    lappend figures "lock_$tag = $lock"
    lappend figures [format "search_us_$tag = %.2f" [expr {$search_cycles * 0.05}]]
    lappend figures [format "beat_khz = %.2f" [expr {$lock && !$no_lock ? $beat / 1e3 : 0.0}]]
}
puts [join $figures \n]
