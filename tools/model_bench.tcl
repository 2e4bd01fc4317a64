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

# The search is also run at both supplies at each far end of the
# temperature range from the corner's own, on the same fit.
set search_ends {
    tt      {{1.62 -40.0} {1.98 -40.0} {1.62 125.0} {1.98 125.0}}
    ss_cold {{1.62 125.0} {1.98 125.0}}
    ff_hot  {{1.62 -40.0} {1.98 -40.0}}
}

# The supply and temperature residuals are fitted on three points at a
# second supply and temperature: two sensor values at code 63 and the middle
# sensor value at code 0, which tell the sense, reference and fixed delays
# apart. Two points between are held out at a third supply and temperature.
# Each run's order puts the change that switches most units in first.
set end_points     {{0 2.50} {63 2.25} {63 2.75}}
set between_points {{32 2.50} {36 2.40}}

# Second and third {supply temperature} of each corner. The far end of each
# range is fitted, so only tt extrapolates, to 0 C: at -40 C the tt ring's
# period at 400 ps wanders between two values 7 ps apart, which no read
# settles, and it holds within 1 ps only at 200 ps, which costs twice as
# much. -40 C is fitted at ss_cold and ff_hot.
set conditions {
    tt      {second {1.98 125.0} third {1.62   0.0}}
    ss_cold {second {1.98 125.0} third {1.80  27.0}}
    ff_hot  {second {1.62 -40.0} third {1.80  27.0}}
}
if {![dict exists $conditions $corner] || ![dict exists $search_ends $corner]} {
    fail "no second and third supply and temperature for corner $corner"
}
lassign [dict get $conditions $corner second] second_vdd second_temp
lassign [dict get $conditions $corner third] third_vdd third_temp

# Each read takes 4 cycles after 0.4 us, the calibration logic's hold-off
# after a code change, with the period bounded from the slowest corner (80 ns
# at code 0, 50 ns at code 63). At ss_cold a change that dumps 16 units and
# releases 32 left the period 25 ps short at 0.3 us. The first point and the
# first after a supply step settle longer; a run at another temperature
# starts from enable, as the product does, because an operating point taken
# with enable already high could leave the bias's ready detector low. Such
# a run reads 16 cycles, because at a cold temperature the period at the
# 400 ps step wanders by a few picoseconds from cycle to cycle.
set cycles        4
set enabled_cycles 16
set settle        0.4e-6
set first         0.8e-6
set enabled_first 1.1e-6
set enable_at     20e-9
set supply_settle 0.6e-6
set ramp          1e-9

proc trim_units {code} {
    return [expr {63 - $code}]
}
proc read_time {code cycles} {
    set period [expr {50e-9 * (1.0 + 0.6 * [trim_units $code] / 63.0)}]
    return [expr {($cycles + 1.5) * $period}]
}

# A run is a list of segments {supply points} at one temperature. Its
# windows are {start read_from stop code kohm supply}.
proc schedule {segments first cycles} {
    set windows {}
    set t 0.0
    foreach segment $segments {
        lassign $segment supply points
        set index 0
        foreach point $points {
            if {$t == 0.0} {
                set wait $first
            } elseif {$index == 0} {
                set wait $::supply_settle
            } else {
                set wait $::settle
            }
            lassign $point code kohm
            set stop [expr {$t + $wait + [read_time $code $cycles]}]
            lappend windows [list $t [expr {$t + $wait}] $stop $code $kohm $supply]
            set t $stop
            incr index
        }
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

# keeper boost for 150 ns at every point, the first at 10 ns and held
# through start-up when the run starts from enable
proc boost {starts level until} {
    set words [list 0 0]
    set first_end [expr {max(160e-9, $until)}]
    set pulses [list [list 10e-9 $first_end]]
    foreach t [lrange $starts 1 end] {
        lappend pulses [list $t [expr {$t + 150e-9}]]
    }
    foreach pulse $pulses {
        lassign $pulse from to
        foreach {at value} [list [expr {$from - $::ramp}] 0 $from $level $to $level \
                [expr {$to + $::ramp}] 0] {
            lappend words [format %.3fn [expr {$at * 1e9}]] $value
        }
    }
    return "pwl([join $words])"
}

# The digital inputs pass through kit buffers on vdd, so they stay at the
# rail when the supply is stepped inside the run.
proc write_deck {stem segments celsius enabled} {
    global env dir root
    set windows [schedule $segments [expr {$enabled ? $::enabled_first : $::first}] \
        [expr {$enabled ? $::enabled_cycles : $::cycles}]]
    set starts [lmap window $windows {lindex $window 0}]
    set end [lindex $windows end 2]
    set level 1.98

    set deck [open [file join $dir $stem.sp] w]
    puts $deck "frisk-ring model points"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include [file join $root benches frisk_tb.spice]"
    if {$celsius ne ""} {
        puts $deck ".temp $celsius"
    }
    puts $deck ".param rs=2500"
    if {$enabled} {
        puts $deck "vens ens_in 0 [pwl [list 0 $::enable_at] [list 0 $level]]"
    } else {
        puts $deck "vens ens_in 0 $level"
    }
    puts $deck "xbufen ens_in 0 0 vdd vdd ens sky130_fd_sc_hd__buf_2"
    puts $deck "vref refs 0 0"
    puts $deck "vstrain strain 0 [pwl $starts [lmap window $windows {
        format %.6g [expr {[lindex $window 4] / 2.5 - 1.0}]}]]"
    # the first code is set 10 ns after code 0, as the logic sets it
    set code_starts [concat 0 10e-9 [lrange $starts 1 end]]
    for {set bit 0} {$bit < 6} {incr bit} {
        puts $deck "vt$bit t${bit}_in 0 [pwl $code_starts [concat 0 [lmap window $windows {
            expr {([lindex $window 3] >> $bit) & 1 ? $level : 0}}]]]"
        puts $deck "xbuft$bit t${bit}_in 0 0 vdd vdd t${bit}s sky130_fd_sc_hd__buf_2"
    }
    set until [expr {$enabled ? $::enable_at + 0.6e-6 : 0.0}]
    puts $deck "vboosts boosts_in 0 [boost $starts $level $until]"
    puts $deck "xbufboost boosts_in 0 0 vdd vdd boosts sky130_fd_sc_hd__buf_2"
    puts $deck ".ic v(sense_p)=0.75 v(sense_n)=1.05"

    # codes, sensor and supply steps inside one transient at 400 ps, because
    # only the model's agreement with the same runs is judged. Below 0 C the
    # period at 400 ps can jump between two values 10 ps apart from cycle to
    # cycle, which the 16 cycles of a run from enable do not settle, so such
    # a run steps at 200 ps.
    set time_step [expr {$celsius < 0.0 && $enabled ? "200p" : "400p"}]
    puts $deck ".control"
    puts $deck "set num_threads=1"
    puts $deck "save v(sense_p) v(sense_n)"
    set steps {}
    set supply [lindex $windows 0 5]
    foreach window $windows {
        if {[lindex $window 5] != $supply} {
            set supply [lindex $window 5]
            lappend steps [list [lindex $window 0] $supply]
            puts $deck "stop when time = [format %.6g [lindex $window 0]]"
        }
    }
    puts $deck "alter vdd dc = [format %.4f [lindex $windows 0 5]]"
    puts $deck "tran $time_step [format %.6g $end]"
    foreach step $steps {
        puts $deck "alter vdd dc = [format %.4f [lindex $step 1]]"
        puts $deck "resume"
    }
    puts $deck "wrdata $stem.txt v(sense_p)-v(sense_n)"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck

    # the same schedule for the model's replay, in ns
    set handle [open [file join $dir $stem.schedule] w]
    foreach window $windows index [lsearch -all $windows *] {
        lassign $window start from stop code kohm supply
        set at [expr {$index ? $start : 10e-9}]
        puts $handle [format "%.3f %d %.4f %.4f" [expr {$at * 1e9}] $code $kohm $supply]
    }
    puts $handle [format "%.3f %d %.4f %.4f" [expr {$end * 1e9}] [lindex $windows end 3] \
        [lindex $windows end 4] [lindex $windows end 5]]
    close $handle
    return $windows
}

# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

set runs [dict create \
    fit    [list [list [list $vdd $fit_points] [list $second_vdd $end_points]] "" 0] \
    held   [list [list [list $vdd $held_points] [list $third_vdd $between_points]] "" 0] \
    second [list [list [list $vdd $end_points]] $second_temp 1] \
    third  [list [list [list $vdd $between_points]] $third_temp 1]]
dict for {stem run} $runs {
    lassign $run segments celsius enabled
    set windows($stem) [write_deck $stem $segments $celsius $enabled]
    dict set temperatures $stem [expr {$celsius eq "" ? $temp : $celsius}]
    dict set read_cycles $stem [expr {$enabled ? $enabled_cycles : $cycles}]
}

# every deck at once, one thread each; stderr goes to a file of its own so
# that its notes never land inside a printed number
set pipes {}
foreach stem [dict keys $runs] {
    set command [list ngspice -b $stem.sp > $stem.log 2> $stem.stderr]
    lappend pipes $stem [open "|[list sh -c "cd [list $dir] && exec [join $command]"]" r]
}
foreach {stem pipe} $pipes {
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

# rising crossings of a run, and the frequency of every window with the ring
# benches' settling check of 2 ps
proc ring_edges {stem} {
    set wave [measure::read_wave [file join $::dir $stem.txt]]
    return [measure::crossings [dict get $wave time] [lindex [dict get $wave values] 0] -edge rise]
}

# frequency from cycles edges after a time, with the same check
proc edge_frequency {edges from cycles what} {
    set index [lsearch -sorted -real -bisect $edges $from]
    if {$index < 0} {
        set index 0
    } elseif {[lindex $edges $index] < $from} {
        incr index
    }
    set times [lrange $edges $index [expr {$index + $cycles}]]
    if {[llength $times] < $cycles + 1} {
        fail "$what: [expr {$cycles + 1}] edges needed after [format %.6g $from] s, found [llength $times]"
    }
    set half [expr {$cycles / 2}]
    set first [expr {([lindex $times $half] - [lindex $times 0]) / $half}]
    set second [expr {([lindex $times end] - [lindex $times $half]) / $half}]
    if {abs($second - $first) > 2e-12} {
        fail [format "%s: still settling, half-window periods %.6e and %.6e s" $what $first $second]
    }
    return [expr {$cycles / ([lindex $times end] - [lindex $times 0])}]
}

foreach stem [dict keys $runs] {
    set edges($stem) [ring_edges $stem]
    set freqs($stem) {}
    foreach window $windows($stem) index [lsearch -all $windows($stem) *] {
        lappend freqs($stem) [edge_frequency $edges($stem) [lindex $window 1] \
            [dict get $read_cycles $stem] "$stem.txt, point $index"]
    }
}

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

# Parameters, in ns, kOhm, K and V: sense delay per kOhm, sense bow at
# +-10 %, reference stage delay, fixed delay, the six trim weights, then the
# temperature and supply residuals of the sense, reference and fixed
# delays. The period is
#   2 (1 + w.(1 - bits)) (g_s (a R + b x^2) + 2 g_r r rho(T)/rho(T0)) + 2 g_d d
# with x = (R/2.5 - 1)/0.1, g = 1 + tc dT + push dV, and rho the kit's body
# coefficients of res_high_po on the body's share of the resistor.
set base_names {SENSE_NS_PER_KOHM SENSE_BOW_NS REF_STAGE_NS FIXED_NS
                TRIM_WEIGHT_0 TRIM_WEIGHT_1 TRIM_WEIGHT_2 TRIM_WEIGHT_3 TRIM_WEIGHT_4 TRIM_WEIGHT_5}
set temperature_names {SENSE_TC REF_TC FIXED_TC}
set supply_names      {SENSE_PUSH REF_PUSH FIXED_PUSH}
set ref_tc1        514e-6
set ref_tc2        1.22e-6
set ref_body_share 0.824

proc ref_resistance {celsius} {
    set d [expr {$celsius - 30.0}]
    return [expr {1.0 + $::ref_body_share * ($::ref_tc1 * $d + $::ref_tc2 * $d * $d)}]
}

# point: {code kohm supply celsius}; p: base, temperature and supply values
proc model_period {p point} {
    lassign $p a b r d w0 w1 w2 w3 w4 w5 tc_s tc_r tc_d push_s push_r push_d
    lassign $point code kohm supply celsius
    set dt [expr {$celsius - $::temp}]
    set dv [expr {$supply - $::vdd}]
    set load 0.0
    foreach bit {0 1 2 3 4 5} weight [list $w0 $w1 $w2 $w3 $w4 $w5] {
        if {!(($code >> $bit) & 1)} {
            set load [expr {$load + $weight}]
        }
    }
    set x [expr {($kohm / 2.5 - 1.0) / 0.1}]
    set sense [expr {($a * $kohm + $b * $x * $x) * (1.0 + $tc_s * $dt + $push_s * $dv)}]
    set reference [expr {$r * [ref_resistance $celsius] / [ref_resistance $::temp]
                         * (1.0 + $tc_r * $dt + $push_r * $dv)}]
    set fixed [expr {$d * (1.0 + $tc_d * $dt + $push_d * $dv)}]
    return [expr {2.0 * (1.0 + $load) * ($sense + 2.0 * $reference) + 2.0 * $fixed}]
}

# Gauss-Newton on relative residuals over the parameters at the indices
# given, with the partial derivatives taken numerically, to a relative step
# of 1e-7, where the differences' rounding stops it
proc fit_model {p free points freqs} {
    set periods [lmap f $freqs {expr {1e9 / $f}}]
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set rows {}
        set residuals {}
        foreach point $points period $periods {
            set model [model_period $p $point]
            set row {}
            foreach index $free {
                set value [lindex $p $index]
                set delta [expr {max(abs($value), 1e-3) * 1e-6}]
                set moved [lreplace $p $index $index [expr {$value + $delta}]]
                lappend row [expr {([model_period $moved $point] - $model) / $delta / $period}]
            }
            lappend rows $row
            lappend residuals [expr {1.0 - $model / $period}]
        }
        set step [math::linearalgebra::leastSquaresSVD $rows $residuals]
        set largest 0.0
        foreach index $free change $step {
            set value [lindex $p $index]
            lset p $index [expr {$value + $change}]
            set largest [expr {max($largest, abs($change) / max(abs($value), 1e-3))}]
        }
        if {$largest < 1e-7} {
            return $p
        }
    }
    fail "the fit did not converge in 50 steps"
}

proc points_of {stem} {
    set celsius [dict get $::temperatures $stem]
    return [lmap window $::windows($stem) {
        list [lindex $window 3] [lindex $window 4] [lindex $window 5] $celsius}]
}

set fit_all [points_of fit]
set count [llength $fit_points]
set base_points [lrange $fit_all 0 $count-1]
set base_freqs  [lrange $freqs(fit) 0 $count-1]
set supply_points [lrange $fit_all $count end]
set supply_freqs  [lrange $freqs(fit) $count end]

# start from equal stages and binary weights over a span of 1.6
set half [expr {1e9 / [lindex $base_freqs 0] / 2.0}]
set parameters [list [expr {0.3 * $half / 2.5}] 0.0 [expr {0.35 * $half}] 0.0]
for {set bit 0} {$bit < 6} {incr bit} {
    lappend parameters [expr {0.6 / 63.0 * (1 << $bit)}]
}
lappend parameters 0.0 0.0 0.0 0.0 0.0 0.0
set parameters [fit_model $parameters {0 1 2 3 4 5 6 7 8 9} $base_points $base_freqs]
set parameters [fit_model $parameters {10 11 12} [points_of second] $freqs(second)]
set parameters [fit_model $parameters {13 14 15} $supply_points $supply_freqs]

set fit_error 0.0
foreach point [concat $fit_all [points_of second]] f [concat $freqs(fit) $freqs(second)] {
    set model_f [expr {1e9 / [model_period $parameters $point]}]
    set fit_error [expr {max($fit_error, abs($model_f / $f - 1.0) * 100.0)}]
}

# ------------------------------------------------------------------------------
# Code step
# ------------------------------------------------------------------------------

# Cycles gained at each change of the fit run inside one supply: the old
# edge train's phase at the change, carried on at the new point's settled
# period, against the new train's own settled edges. They are fitted on the
# units switched out and the units out after the change, whose plates the
# boosted keepers lift; the deck boosts at a sensor step too, which tells
# the two apart. The settling time is where the period
# last differs from the settled one by more than 0.2 %.
proc step_of {edges before after} {
    lassign $before start_a from_a stop_a code_a
    lassign $after change from_b stop_b code_b
    set old [lmap t $edges {expr {$t > $from_a && $t < $change ? $t : [continue]}}]
    set new [lmap t $edges {expr {$t > $change && $t < $stop_b ? $t : [continue]}}]
    set late [lmap t $new {expr {$t > $from_b ? $t : [continue]}}]
    if {[llength $old] < 3 || [llength $late] < 3} {
        fail "too few edges around the code change at [format %.6g $change] s"
    }
    set old_period [expr {([lindex $old end] - [lindex $old 0]) / ([llength $old] - 1)}]
    set new_period [expr {([lindex $late end] - [lindex $late 0]) / ([llength $late] - 1)}]
    set phase [expr {($change - [lindex $old end]) / $old_period}]
    set ideal [expr {$change + (1.0 - $phase) * $new_period}]
    set offset [expr {[llength $new] - [llength $late]}]
    set actual [expr {[lindex $late 0] - $offset * $new_period}]
    set gained [expr {($ideal - $actual) / $new_period}]
    set settled $change
    foreach this [lrange $new 1 end] last [lrange $new 0 end-1] {
        if {abs(($this - $last) / $new_period - 1.0) > 2e-3} {
            set settled $this
        }
    }
    return [list [expr {~$code_a & $code_b & 63}] $code_b $gained [expr {$settled - $change}]]
}

set rows {}
set gains {}
set settling {}
foreach before [lrange $windows(fit) 0 end-1] after [lrange $windows(fit) 1 end] {
    if {[lindex $before 5] != [lindex $after 5]} {
        continue
    }
    lassign [step_of $edges(fit) $before $after] released out gained settled
    lappend rows [list 1.0 $released $out]
    lappend gains $gained
    lappend settling $settled
}
if {[llength $gains] < 4} {
    fail "only [llength $gains] code steps to fit"
}
lassign [math::linearalgebra::leastSquaresSVD $rows $gains] step_jump step_jump_released step_jump_out
set step_settle_ns [expr {[measure::Mean $settling] * 1e9}]

# parameter overrides for this corner, as the model's include file takes them
set macro FRISK_RING_[string toupper $corner]
set overrides [list [format ".VDD_FIT(%.4f)" $vdd] [format ".TEMP_FIT(%.1f)" $temp]]
foreach name [concat $base_names $temperature_names $supply_names] value $parameters {
    lappend overrides [format ".%s(%.7g)" $name $value]
}
set steps [list [format ".STEP_JUMP(%.5g)" $step_jump] \
    [format ".STEP_JUMP_RELEASED(%.5g)" $step_jump_released] \
    [format ".STEP_JUMP_OUT(%.5g)" $step_jump_out] \
    [format ".STEP_SETTLE_NS(%.4g)" $step_settle_ns]]
set handle [open [file join $dir params.svh] w]
puts $handle "`define $macro \\\n    [join $overrides ", \\\n    "]"
puts $handle "`define ${macro}_STEP \\\n    [join $steps ", \\\n    "]"
puts $handle "`define FRISK_RING_FIT `$macro, `${macro}_STEP"
close $handle

# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

set handle [open [file join $dir calibrated.txt] w]
puts $handle [join $calibrated_kohm \n]
close $handle

set replays [list [list +schedule=held.schedule +edges=held.edges +temp=$temp] \
    [list +schedule=third.schedule +edges=third.edges +temp=[dict get $temperatures third]]]
foreach end [dict get $search_ends $corner] {
    lappend replays [list +cal_vdd=[lindex $end 0] +cal_temp=[lindex $end 1]]
}
if {[catch {model_run $root $dir $vdd $temp $replays} log]} {
    fail $log
}

set calibrations {}
set end_calibrations {}
foreach line [split $log \n] {
    if {[regexp {^calibrated ([0-9.]+) vdd ([0-9.]+) temp ([-0-9.]+) code (\d+) lock (\d) no_lock (\d) cycles (\d+) beat_hz ([-+0-9.eE]+)$} \
            $line -> kohm at_vdd at_temp code lock no_lock cycles beat]} {
        set calibration [list $kohm $code $lock $no_lock $cycles [measure::Number $beat "beat"]]
        if {abs($at_vdd - $vdd) < 1e-3 && abs($at_temp - $temp) < 0.05} {
            lappend calibrations $calibration
        } else {
            dict lappend end_calibrations [format "v%03d_t%s" [expr {round($at_vdd * 100)}] \
                [string map {- m} [expr {round($at_temp)}]]] $calibration
        }
    } elseif {[regexp {^replayed \S+$} $line]} {
        continue
    } elseif {[string trim $line] ne "" && ![string match "*\$finish*" $line]} {
        fail "model.log: unparsed line \"$line\""
    }
}
if {[llength $calibrations] != [llength $calibrated_kohm]} {
    fail "the model gave [llength $calibrations] of [llength $calibrated_kohm] calibrations"
}
if {[dict size $end_calibrations] != [llength [dict get $search_ends $corner]]} {
    fail "the model searched at [dict size $end_calibrations] of [llength [dict get $search_ends $corner]] far ends"
}
dict for {end list} $end_calibrations {
    if {[llength $list] != [llength $calibrated_kohm]} {
        fail "the model gave [llength $list] of [llength $calibrated_kohm] calibrations at $end"
    }
}

proc read_edges {path} {
    set handle [open $path]
    set edges {}
    foreach line [split [string trim [read $handle]] \n] {
        lappend edges [expr {[measure::Number [string trim $line] "edge time"] * 1e-9}]
    }
    close $handle
    return $edges
}

# cycles between two times, from an edge train
proc cycles_between {edges from to} {
    set phase {}
    foreach t [list $from $to] {
        set index [lsearch -sorted -real -bisect $edges $t]
        if {$index < 0 || $index + 1 >= [llength $edges]} {
            fail "no edges around [format %.6g $t] s"
        }
        set a [lindex $edges $index]
        set b [lindex $edges $index+1]
        lappend phase [expr {$index + ($t - $a) / ($b - $a)}]
    }
    return [expr {[lindex $phase 1] - [lindex $phase 0]}]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Held-out points: the model's settled frequency in the transistor run's
# read windows, and its cycles from each code change to the middle of that
# point's read, where the change's transient counts.
set figures {}
set worst(sense) 0.0
set worst(supply) 0.0
set worst(temperature) 0.0
set worst(step) 0.0
foreach stem {held third} {
    set model_edges [read_edges [file join $dir $stem.edges]]
    foreach window $windows($stem) f $freqs($stem) index [lsearch -all $windows($stem) *] {
        lassign $window start from stop code kohm supply
        set model_f [edge_frequency $model_edges $from [dict get $read_cycles $stem] \
            "model $stem point $index"]
        set error [expr {abs($model_f / $f - 1.0) * 100.0}]
        set kind [expr {$stem eq "third" ? "temperature" : ($supply != $vdd ? "supply" : "sense")}]
        set worst($kind) [expr {max($worst($kind), $error)}]
        if {$index > 0 && $supply == [lindex $windows($stem) $index-1 5]} {
            set middle [expr {($from + $stop) / 2.0}]
            set ring [cycles_between $edges($stem) $start $middle]
            set model [cycles_between $model_edges $start $middle]
            set worst(step) [expr {max($worst(step), abs($model - $ring))}]
        }
    }
}

# every transistor point, for the datasheet's curves
foreach stem [dict keys $runs] {
    foreach window $windows($stem) f $freqs($stem) {
        lassign $window start from stop code kohm supply
        set celsius [expr {round([dict get $temperatures $stem])}]
        set name [format "ring_mhz_c%d_r%d_v%d_t%s%d" $code [expr {round($kohm * 1000)}] \
            [expr {round($supply * 100)}] [expr {$celsius < 0 ? "m" : ""}] [expr {abs($celsius)}]]
        if {![info exists printed($name)]} {
            lappend figures [format "%s = %.5f" $name [expr {$f / 1e6}]]
            set printed($name) 1
        }
    }
}
lappend figures [format "error_pct = %.4f" [expr {max($worst(sense), $worst(supply), $worst(temperature))}]]
lappend figures [format "error_sense_pct = %.4f" $worst(sense)]
lappend figures [format "error_supply_pct = %.4f" $worst(supply)]
lappend figures [format "error_temperature_pct = %.4f" $worst(temperature)]
lappend figures [format "step_error_cycles = %.4f" $worst(step)]
lappend figures [format "fit_error_pct = %.4f" $fit_error]
foreach name [concat $base_names $temperature_names $supply_names] value $parameters {
    lappend figures [format "%s = %.6g" [string tolower $name] $value]
    set fitted($name) $value
}
lappend figures [format "step_jump = %.5g" $step_jump] \
    [format "step_jump_released = %.5g" $step_jump_released] \
    [format "step_jump_out = %.5g" $step_jump_out] \
    [format "step_settle_ns = %.4g" $step_settle_ns]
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
dict for {end list} $end_calibrations {
    foreach calibration $list {
        lassign $calibration kohm code lock no_lock search_cycles beat
        set tag r[expr {round($kohm * 1000)}]_$end
        lappend figures "code_$tag = $code"
        lappend figures [format "beat_ends_khz = %.2f" [expr {$lock && !$no_lock ? $beat / 1e3 : 0.0}]]
    }
}
puts [join $figures \n]
