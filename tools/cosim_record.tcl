#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cosim_record.tcl    co-simulation record beside the model's search
# ------------------------------------------------------------------------------

# usage: tclsh tools/cosim_record.tcl RECORD LOG ...
# Each LOG is the make log of one co-simulation point, with its run folder
# beside it. The model's search runs in Icarus at the same corner and sensor,
# and RECORD is written from both. Any run that failed or can't be read stops
# the script with an error.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

# the logic's rules, in ref_clk cycles, as frisk_cal counts them
set hold_off  8
set fast_max  40
set slow_min  200

# corner   macro suffix
set model_sets {
    tt       TT
    ss_cold  SS_COLD
    ff_hot   FF_HOT
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# {name {{time value} ...}} of every signal of a VCD file, times in seconds.
# A vector's value is an integer, or x when a bit is unknown.
proc read_vcd {path} {
    set tokens [regexp -all -inline {\S+} [read_text $path]]
    set units {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
    set scale ""
    set names {}
    set changes {}
    set now 0.0
    for {set index 0} {$index < [llength $tokens]} {incr index} {
        set token [lindex $tokens $index]
        switch -glob -- $token {
            {$timescale} {
                set words {}
                while {[set word [lindex $tokens [incr index]]] ne {$end}} {
                    lappend words $word
                }
                if {![regexp {^(\d+)\s*(s|ms|us|ns|ps|fs)$} [join $words ""] -> count unit]} {
                    error "$path: unreadable timescale [join $words]"
                }
                set scale [expr {$count * [dict get $units $unit]}]
            }
            {$var} {
                lassign [lrange $tokens $index+1 $index+4] type size id name
                dict set names $id $name
                dict set changes $name {}
                while {[lindex $tokens $index] ne {$end}} {
                    incr index
                }
            }
            {$dumpvars} - {$dumpall} - {$dumpon} - {$dumpoff} - {$end} {
            }
            {$*} {
                while {[lindex $tokens $index] ne {$end}} {
                    if {[incr index] >= [llength $tokens]} {
                        error "$path: $token without its \$end"
                    }
                }
            }
            #* {
                if {$scale eq ""} {
                    error "$path: a time comes before the timescale"
                }
                set now [expr {[string range $token 1 end] * $scale}]
            }
            b* {
                set id [lindex $tokens [incr index]]
                set bits [string range $token 1 end]
                set value [expr {[regexp {^[01]+$} $bits] ? [scan $bits %b] : "x"}]
                if {[dict exists $names $id]} {
                    dict lappend changes [dict get $names $id] [list $now $value]
                }
            }
            default {
                set value [string index $token 0]
                set id [string range $token 1 end]
                if {$value ni {0 1 x z X Z} || ![dict exists $names $id]} {
                    error "$path: unreadable value change $token"
                }
                dict lappend changes [dict get $names $id] [list $now [string tolower $value]]
            }
        }
    }
    return $changes
}

proc signal {changes name} {
    if {![dict exists $changes $name]} {
        error "no signal $name in the waveforms"
    }
    return [dict get $changes $name]
}

# times at which a one-bit signal goes from 0 to 1, or from 1 to 0
proc edges {changes name edge} {
    set from [expr {$edge eq "rise" ? 0 : 1}]
    set to   [expr {1 - $from}]
    set last ""
    set times {}
    foreach change [signal $changes $name] {
        lassign $change time value
        if {$last eq $from && $value eq $to} {
            lappend times $time
        }
        set last $value
    }
    return $times
}

# {{time code} ...} of a code given as one vector or as bits from the top
# bit down, each entry a new code
proc code_changes {changes names} {
    if {[llength $names] == 1} {
        set merged [signal $changes [lindex $names 0]]
    } else {
        set times {}
        foreach name $names {
            foreach change [signal $changes $name] {
                lappend times [lindex $change 0]
            }
        }
        set merged {}
        foreach time [lsort -real -unique $times] {
            set code 0
            foreach name $names {
                set bit x
                foreach change [signal $changes $name] {
                    if {[lindex $change 0] > $time} {
                        break
                    }
                    set bit [lindex $change 1]
                }
                if {$bit ni {0 1}} {
                    set code x
                    break
                }
                set code [expr {2 * $code + $bit}]
            }
            lappend merged [list $time $code]
        }
    }
    set result {}
    set last ""
    foreach change $merged {
        if {[lindex $change 1] ne $last} {
            lappend result $change
            set last [lindex $change 1]
        }
    }
    return $result
}

# index of the last clock edge at or before time, -1 before the first
proc edge_index {clock_edges time} {
    return [lsearch -sorted -real -bisect $clock_edges $time]
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# A search read from its waveforms. roles names the signals clk, reset,
# beat, lock, no_lock and code (one vector, or the bits from the top down).
# Every event is placed on the clock edge at or before it, and a beat rise
# is taken as seen at the edge after. The result holds the release, the end,
# the outcome and every code from the release with its window:
#   start      time of the code, the release for the first
#   from       clock edge of the change
#   early      clock edges of the beat rises within the hold-off
#   periods    beat periods in clock cycles between the rises after it
#   extra      rises in the hold-off that the change gave the beat
#   short      beat levels after the hold-off that lasted one cycle
proc search {changes roles} {
    global hold_off
    set clock_edges [edges $changes [dict get $roles clk] rise]
    set releases [edges $changes [dict get $roles reset] fall]
    if {[llength $releases] != 1} {
        error "reset falls [llength $releases] times"
    }
    set release [lindex $releases 0]
    set locks [edges $changes [dict get $roles lock] rise]
    set fails [edges $changes [dict get $roles no_lock] rise]
    set outcome none
    set end [lindex $clock_edges end]
    if {[llength $locks]} {
        set outcome lock
        set end [lindex $locks 0]
    } elseif {[llength $fails]} {
        set outcome no_lock
        set end [lindex $fails 0]
    }

    # codes from the release to the end, the power-up code of a no-lock aside
    set codes [code_changes $changes [dict get $roles code]]
    set visited {}
    set first ""
    foreach change $codes {
        lassign $change time code
        if {$time <= $release} {
            set first $code
        } elseif {$time < $end - 1e-12} {
            lappend visited [list $time $code]
        }
    }
    if {$first eq ""} {
        error "no code before the release"
    }
    set visited [linsert $visited 0 [list $release $first]]
    set final [lindex $codes end 1]

    # beat levels on the clock
    set beat [signal $changes [dict get $roles beat]]
    set rises [edges $changes [dict get $roles beat] rise]
    set beat_indices {}
    set level ""
    foreach change $beat {
        lassign $change time value
        if {$time > $release && $value ne $level && $level ne ""} {
            lappend beat_indices [edge_index $clock_edges $time]
        }
        set level $value
    }

    set windows {}
    set end_index [edge_index $clock_edges $end]
    set rise_indices [lmap time $rises {edge_index $clock_edges $time}]
    foreach entry $visited next [lrange $visited 1 end] {
        lassign $entry start code
        set from [edge_index $clock_edges $start]
        set to [expr {$next eq "" ? $end_index : [edge_index $clock_edges [lindex $next 0]]}]
        set early {}
        set counted {}
        foreach index $rise_indices {
            if {$index < $from || $index >= $to} {
                continue
            } elseif {$index - $from < $hold_off} {
                lappend early $index
            } else {
                lappend counted $index
            }
        }
        set periods {}
        foreach a [lrange $counted 0 end-1] b [lrange $counted 1 end] {
            lappend periods [expr {$b - $a}]
        }
        set short 0
        set levels [lmap index $beat_indices {expr {$index >= $from && $index < $to ? $index : [continue]}}]
        set wide [expr {[llength $periods] && [tcl::mathfunc::min {*}$periods] >= 8}]
        foreach a [lrange $levels 0 end-1] b [lrange $levels 1 end] {
            if {$b - $a == 1 && $a - $from >= $hold_off && $wide} {
                incr short
            }
        }
        lappend windows [dict create code $code start $start from $from early $early \
            periods $periods short $short]
    }

    # An edge in the hold-off that follows the edge before it by less than
    # half the beat period of either code is one that the change gave.
    set previous ""
    set checked {}
    foreach window $windows {
        set extra 0
        if {$previous ne ""} {
            set reference [concat [lrange [dict get $previous periods] 0 0] [lrange [dict get $window periods] 0 0]]
            foreach index [dict get $window early] {
                set position [lsearch -exact -integer $rise_indices $index]
                if {$position > 0 && [llength $reference]} {
                    set interval [expr {$index - [lindex $rise_indices $position-1]}]
                    if {2 * $interval < [tcl::mathfunc::min {*}$reference]} {
                        incr extra
                    }
                }
            }
        }
        dict set window extra $extra
        lappend checked $window
        set previous $window
    }
    set windows $checked

    set release_index [edge_index $clock_edges $release]
    return [dict create release $release end $end outcome $outcome final $final \
        cycles [expr {$end_index - $release_index}] windows $windows]
}

# worst time from each code change of the logic to the same code on the
# pins, the time from the release to the fall of boost on its pin, and the
# widths of the boost pulses after that
proc pin_timing {changes logic_bits pin_bits pin_boost release} {
    set logic [code_changes $changes $logic_bits]
    set pins [code_changes $changes $pin_bits]
    set worst 0.0
    set missing 0
    foreach change $logic {
        lassign $change time code
        if {$time <= $release} {
            continue
        }
        set reached ""
        foreach pin $pins {
            if {[lindex $pin 0] >= $time && [lindex $pin 1] == $code} {
                set reached [lindex $pin 0]
                break
            }
        }
        if {$reached eq ""} {
            incr missing
        } else {
            set worst [expr {max($worst, $reached - $time)}]
        }
    }
    set widths {}
    set released ""
    foreach rise [edges $changes $pin_boost rise] fall [edges $changes $pin_boost fall] {
        if {$rise eq "" || $fall eq ""} {
            continue
        } elseif {$rise < $release && $fall > $release} {
            set released [expr {$fall - $release}]
        } elseif {$rise > $release} {
            lappend widths [expr {$fall - $rise}]
        }
    }
    return [dict create worst $worst missing $missing widths $widths released $released]
}

# the code sequences against each other: "" when they agree, else the first
# place where they part
proc compare_codes {ours theirs} {
    set a [lmap window $ours {dict get $window code}]
    set b [lmap window $theirs {dict get $window code}]
    for {set index 0} {$index < max([llength $a], [llength $b])} {incr index} {
        if {[lindex $a $index] ne [lindex $b $index]} {
            return [list $index [lindex $a $index] [lindex $b $index]]
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# figures of one co-simulation point from its make log and run folder
proc read_point {log} {
    set text [read_text $log]
    foreach key {command commit exit} {
        if {![regexp -line "^$key: (.*)\$" $text -> value]} {
            error "$log: no $key line, so the run never finished"
        }
        dict set point $key [string trim $value]
    }
    if {[dict get $point exit] ne "0"} {
        error "$log: the run ended with exit [dict get $point exit]"
    }
    if {![regexp -line {^cpu_s: (\S+) user (\S+) system$} $text -> user system]} {
        error "$log: no CPU line"
    }
    dict set point cpu_s [expr {round($user + $system)}]
    if {![regexp -- {--corner (\S+)} [dict get $point command] -> corner]
            || ![regexp -- {--at rs=(\d+)} [dict get $point command] -> rs]} {
        error "$log: the command names no corner or sensor"
    }
    dict set point corner $corner
    dict set point kohm [expr {$rs / 1000.0}]

    set folders [glob -nocomplain -type d [file join [file rootname $log] spec cosim *]]
    if {[llength $folders] != 1} {
        error "$log: [llength $folders] run folders beside it"
    }
    set folder [lindex $folders 0]
    dict set point folder $folder
    set run [read_text [file join $folder run.log]]
    if {![regexp {run at \S+, ([0-9.]+) v, (-?[0-9.]+) c} $run -> vdd temp]} {
        error "$folder/run.log: no supply and temperature"
    }
    dict set point vdd $vdd
    dict set point temp $temp
    foreach name {lock no_lock search_us code beat_khz ring_mhz ended_us} {
        if {[regexp -line "^$name = (\\S+)\$" $run -> value]} {
            dict set point $name $value
        }
    }
    if {![dict exists $point ended_us]} {
        error "$folder/run.log: the deck did not reach its end"
    }
    return $point
}

# the model's search at the point's corner and sensor, in Icarus
proc model_search {point} {
    global root model_sets
    set corner [dict get $point corner]
    if {![dict exists $model_sets $corner]} {
        error "no model parameter set for $corner"
    }
    set folder [file join $root build cosim model_$corner]
    file mkdir $folder
    set handle [open [file join $folder params.svh] w]
    puts $handle "`include \"frisk_ring_params.svh\""
    puts $handle "`define FRISK_RING_FIT `FRISK_RING_[dict get $model_sets $corner], `FRISK_RING_[dict get $model_sets $corner]_STEP"
    close $handle
    set sources [lmap path {model/frisk_ring_model.sv rtl/frisk_cal.sv benches/frisk_ring_search_tb.sv} {
        file join $root $path
    }]
    if {[catch {exec iverilog -g2012 -I $folder -I [file join $root model] -I [file join $root benches] \
            -DVDD=[dict get $point vdd] -DTEMP=[dict get $point temp] -DKOHM=[dict get $point kohm] \
            -s frisk_ring_search_tb -o [file join $folder search.vvp] {*}$sources 2>@1} message]} {
        error "iverilog: $message"
    }
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "git: $commit"
    }
    set started [clock milliseconds]
    if {[catch {exec sh -c "cd [list $folder] && vvp -n search.vvp > search.log 2>&1"} message]} {
        error "vvp: $message; see [file join $folder search.log]"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1e3}]
    set log [read_text [file join $folder search.log]]
    if {![regexp -line {^search \S+ code (\d+) lock (\d) no_lock (\d) cycles (\d+) beat_hz (\S+) ring_hz (\S+)$} \
            $log -> code lock no_lock cycles hz ring_hz]} {
        error "[file join $folder search.log]: no search line"
    }
    set changes [read_vcd [file join $folder search.vcd]]
    set roles {clk ref_clk reset reset beat beat lock lock no_lock no_lock code trim}
    return [dict create code $code lock $lock no_lock $no_lock beat_khz [expr {$hz / 1e3}] \
        ring_mhz [expr {$ring_hz / 1e6}] seconds $seconds commit $commit search [search $changes $roles]]
}

proc cosim_search {point} {
    set changes [read_vcd [file join [dict get $point folder] cosim.vcd]]
    set roles {clk cal_clk reset cal_reset beat cal_beat lock cal_lock no_lock cal_no_lock
               code {cal_t5 cal_t4 cal_t3 cal_t2 cal_t1 cal_t0}}
    set found [search $changes $roles]
    set pins [pin_timing $changes {cal_t5 cal_t4 cal_t3 cal_t2 cal_t1 cal_t0} \
        {pin_t5 pin_t4 pin_t3 pin_t2 pin_t1 pin_t0} pin_boost [dict get $found release]]
    return [dict create search $found pins $pins]
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

proc us {seconds} {
    return [format %.2f [expr {$seconds * 1e6}]]
}

proc outcome {found} {
    switch [dict get $found outcome] {
        lock    {return "lock at [dict get $found final]"}
        no_lock {return "no-lock"}
        default {return "none by the end of the run"}
    }
}

proc periods_text {window} {
    set periods [dict get $window periods]
    return [expr {[llength $periods] ? [join $periods ", "] : "none"}]
}

# a figure of a run, or a dash where the run has none
proc shown {run key format} {
    if {![dict exists $run $key] || ([dict exists $run lock] && ![dict get $run lock])} {
        return "-"
    }
    return [format $format [dict get $run $key]]
}

proc point_name {point} {
    return "[dict get $point corner], [format %.2f [dict get $point kohm]] kOhm"
}

proc sum {values} {
    return [tcl::mathop::+ 0 {*}$values]
}

proc agreement {point cosim model} {
    set ours [dict get $cosim search windows]
    set theirs [dict get $model search windows]
    set parted [compare_codes $ours $theirs]
    set name [point_name $point]
    if {$parted eq "" && [dict get $cosim search outcome] eq [dict get $model search outcome]} {
        set text "At $name the two searches agree code for code, [llength $ours] codes from 63 to the\
            [outcome [dict get $cosim search]]."
    } elseif {$parted eq ""} {
        set text "At $name the two searches visit the same [llength $ours] codes, but the co-simulation\
            ends in [outcome [dict get $cosim search]] and the model in [outcome [dict get $model search]]."
    } else {
        lassign $parted index ours_code theirs_code
        set text "At $name the two searches part after $index codes in common:"
        if {$ours_code eq ""} {
            append text " the co-simulation ends there and the model goes on to code $theirs_code."
        } elseif {$theirs_code eq ""} {
            append text " the model ends there and the co-simulation goes on to code $ours_code."
        } else {
            append text " the co-simulation goes to code $ours_code and the model to code $theirs_code."
        }
        if {$index > 0} {
            set before [expr {$index - 1}]
            set code [dict get [lindex $ours $before] code]
            append text " At code $code the co-simulation counted beat periods of\
                [periods_text [lindex $ours $before]] cycles and the model\
                [periods_text [lindex $theirs $before]] cycles."
        }
    }

    # codes read a different number of times, and the times and periods of
    # the codes in common up to the first of them
    global fast_max slow_min
    set common [expr {$parted eq "" ? [llength $ours] : [lindex $parted 0]}]
    set uneven {}
    for {set index 0} {$index < $common} {incr index} {
        set a [lindex $ours $index]
        set b [lindex $theirs $index]
        if {[llength [dict get $a periods]] != [llength [dict get $b periods]]} {
            lappend uneven $index
        }
    }
    set last [expr {[llength $uneven] ? [lindex $uneven 0] + 1 : $common}]
    set ours_release [dict get $cosim search release]
    set theirs_release [dict get $model search release]
    set apart 0.0
    set cycles 0
    for {set index 0} {$index < $last} {incr index} {
        set a [lindex $ours $index]
        set b [lindex $theirs $index]
        set apart [expr {max($apart, abs(([dict get $a start] - $ours_release)
            - ([dict get $b start] - $theirs_release)))}]
        foreach x [dict get $a periods] y [dict get $b periods] {
            if {$x ne "" && $y ne ""} {
                set cycles [expr {max($cycles, abs($x - $y))}]
            }
        }
    }
    if {$last > 1} {
        set scope [expr {[llength $uneven] ? "Up to code [dict get [lindex $ours [lindex $uneven 0]] code] the codes" : "The codes in common"}]
        append text " $scope were set within [us $apart] us of each other, because each code waits\
            for its first counted edge for a time that the beat's phase at the change sets, and their\
            counted periods differ by at most $cycles [expr {$cycles == 1 ? "cycle" : "cycles"}]."
    }
    set edges [list $fast_max [expr {$fast_max + 1}] [expr {$slow_min - 1}] $slow_min]
    foreach index $uneven {
        set a [lindex $ours $index]
        set b [lindex $theirs $index]
        set ours_periods [dict get $a periods]
        set theirs_periods [dict get $b periods]
        set more [expr {[llength $ours_periods] > [llength $theirs_periods] ? "co-simulation" : "model"}]
        append text " At code [dict get $a code] the co-simulation counted [periods_text $a] cycles and\
            the model [periods_text $b], so the $more read the beat once more there."
        set near [lmap period [concat $ours_periods $theirs_periods] {expr {$period in $edges ? $period : [continue]}}]
        if {[llength $near]} {
            append text " Those periods lie on the edge of the window, where one ref_clk cycle decides the\
                reading, and the extra reading is one more beat period of search time."
        }
    }
    if {[dict exists $point ring_mhz] && [dict get $model lock]} {
        set ring [dict get $point ring_mhz]
        set model_ring [dict get $model ring_mhz]
        append text " After the lock the transistor ring runs at [format %.3f $ring] MHz and the\
            model at [format %.3f $model_ring] MHz, [format %.2f [expr {abs($ring / $model_ring - 1) * 100}]] % apart."
    }
    return $text
}

proc write_record {path points cosims models} {
    global hold_off fast_max slow_min
    set commits [lsort -unique [lmap point $points {dict get $point commit}]]
    set lines {}
    lappend lines "# Calibration logic on the transistor ring" ""
    lappend lines "frisk_cal runs in Icarus inside ngspice's d_cosim and drives the whole block\
        on transistors, frisk_core as extracted from its layout with the fingers merged and the bias,\
        the trim arrays, the limiter and the kit cells as schematics, without mismatch. Its search is\
        recorded from reset to lock at two points, tt with 2.5 kOhm and ff_hot with 2.25 kOhm, beside\
        the search of the real-number model with the committed parameter set of the same corner."
    lappend lines ""

    lappend lines "## 1. Runs" ""
    lappend lines "The bench benches/cosim.sp runs through records/frisk_ring.toml (reltol 1e-4) with\
        the sensor set by `--at rs=...`. The logic sees one input vector (clk, reset, beat) and drives\
        one output vector (trim5 to trim0, boost, lock, no_lock) through the wrapper\
        benches/frisk_cal_cosim.sv. Its clock and beat come from the ref_clk and beat pins through\
        bridges at mid-supply, and its code and boost drive the pins at the supply with 1 ns edges\
        through the common testbench's 1 kOhm. ref_clk is a 20 MHz pulse with 1 ns edges, en rises at\
        0.1 us and reset falls at 1.0475 us, in the low half of ref_clk. The release comes 0.95 us\
        after en, twice the ring's start-up time at tt (0.47 us) and nearly three times that at ff_hot\
        (0.34 us), as the startup row reads them at both sensor values. The step is 200 ps at most. A run stops at lock or\
        no-lock and then reads the beat and the ring over the next two beat periods, with a hard end\
        at 100 us of simulated time. The bridges into the logic and d_cosim itself each delay by their\
        default of 1 ns, so the logic's outputs follow its clock edge by 1 ns and ref_clk's crossing by\
        about 2 ns."
    lappend lines ""
    lappend lines "The model's search (benches/frisk_ring_search_tb.sv) has the same reference, enable\
        and reset times and reads the beat over eight periods after the lock, as the model bench does,\
        and the ring over 40 cycles. Over two periods the co-simulation's beat reads in steps of about\
        2 % (one ref_clk cycle in 46), and the ring, read over 40 of its cycles on both sides, gives the\
        finer comparison. The table below gives the runs and their CPU time."
    lappend lines ""
    lappend lines "| Point | Command | CPU | Model search, wall time |"
    lappend lines "|---|---|---|---|"
    foreach point $points model $models {
        lappend lines "| [point_name $point] | `[dict get $point command]` | [dict get $point cpu_s] s |\
            [format %.2f [dict get $model seconds]] s |"
    }
    lappend lines ""
    lappend lines "This record is generated by tools/cosim_record.tcl (`make -j2 cosim`) from the\
        co-simulation runs of commit [join $commits " and "], with the model's searches run at commit\
        [dict get [lindex $models 0] commit]."
    lappend lines ""

    lappend lines "## 2. Results" ""
    lappend lines "The table below gives each point's outcome. The search time runs from the release of\
        reset to the clock edge of the lock, and the codes visited count code 63."
    lappend lines ""
    set header "| Figure |"
    set rule "|---|"
    foreach point $points {
        append header " [point_name $point], co-simulation | model |"
        append rule "---|---|"
    }
    lappend lines $header $rule
    set rows {
        "Result"                   outcome
        "Beat after lock (kHz)"    beat
        "Ring after lock (MHz)"    ring
        "Search time (us)"         time
        "Search (ref_clk cycles)"  cycles
        "Codes visited"            codes
    }
    foreach {label key} $rows {
        set row "| $label |"
        foreach point $points cosim $cosims model $models {
            set ours [dict get $cosim search]
            set theirs [dict get $model search]
            switch $key {
                outcome {
                    append row " [outcome $ours] | [outcome $theirs] |"
                }
                beat {
                    append row " [shown $point beat_khz %.1f] | [shown $model beat_khz %.1f] |"
                }
                ring {
                    append row " [shown $point ring_mhz %.3f] | [shown $model ring_mhz %.3f] |"
                }
                time {
                    append row " [us [expr {[dict get $ours end] - [dict get $ours release]}]] |\
                        [us [expr {[dict get $theirs end] - [dict get $theirs release]}]] |"
                }
                cycles {
                    append row " [dict get $ours cycles] | [dict get $theirs cycles] |"
                }
                codes {
                    append row " [llength [dict get $ours windows]] | [llength [dict get $theirs windows]] |"
                }
            }
        }
        lappend lines $row
    }
    lappend lines ""
    foreach point $points cosim $cosims model $models {
        lappend lines [agreement $point $cosim $model] ""
    }

    lappend lines "## 3. Codes visited" ""
    lappend lines "Each table below gives every code of a search with the time it was set, from the\
        release of reset, and the beat periods counted at it, in ref_clk cycles. The logic ignores the\
        beat's edges for $hold_off cycles after a change and the first edge after them, then counts\
        periods from edge to edge. A period of $fast_max cycles or less steps the code down, and one of\
        [expr {$fast_max + 1}] to [expr {$slow_min - 1}] cycles is inside the window."
    lappend lines ""
    set number 0
    foreach point $points cosim $cosims model $models {
        lappend lines "### 3.[incr number] [point_name $point]" ""
        lappend lines "The table below gives the codes at [point_name $point]."
        lappend lines ""
        lappend lines "| Code | Co-simulation set at (us) | Periods | Model set at (us) | Periods |"
        lappend lines "|---|---|---|---|---|"
        set ours [dict get $cosim search windows]
        set theirs [dict get $model search windows]
        set ours_release [dict get $cosim search release]
        set theirs_release [dict get $model search release]
        for {set index 0} {$index < max([llength $ours], [llength $theirs])} {incr index} {
            set row "|"
            set a [lindex $ours $index]
            set b [lindex $theirs $index]
            set code [expr {$a ne "" ? [dict get $a code] : [dict get $b code]}]
            if {$a ne "" && $b ne "" && [dict get $a code] != [dict get $b code]} {
                set code "[dict get $a code], model [dict get $b code]"
            }
            append row " $code |"
            foreach window [list $a $b] release [list $ours_release $theirs_release] {
                if {$window eq ""} {
                    append row " - | - |"
                } else {
                    append row " [us [expr {[dict get $window start] - $release}]] | [periods_text $window] |"
                }
            }
            lappend lines $row
        }
        lappend lines ""
    }

    lappend lines "## 4. Waveforms" ""
    lappend lines "The table below gives what the waveforms of each search show beside the code\
        sequence. An extra beat edge lies in the hold-off and follows the edge before it by less than\
        half the beat period of either code, which marks it as one that the code change gave. A short\
        beat level lasts one ref_clk cycle after the hold-off at a code whose beat period is 8 cycles\
        or more, and would be a false pulse of the mixer. The pins are read at mid-supply, where the\
        block takes them."
    lappend lines ""
    set header "| Figure |"
    set rule "|---|"
    foreach point $points {
        append header " [point_name $point], co-simulation | model |"
        append rule "---|---|"
    }
    lappend lines $header $rule
    set row_extra "| Extra beat edges after a code change |"
    set row_codes "| Codes that gave one |"
    set row_short "| Short beat levels |"
    set row_pins "| Latest code on the pins after the logic's change (ns) |"
    set row_release "| Boost on the pin after the release of reset (ns) |"
    set row_boost "| Boost on the pin after a code change (ns) |"
    foreach cosim $cosims model $models {
        foreach side [list $cosim $model] {
            set windows [dict get $side search windows]
            append row_extra " [sum [lmap window $windows {dict get $window extra}]] |"
            set codes [lmap window $windows {expr {[dict get $window extra] ? [dict get $window code] : [continue]}}]
            append row_codes " [expr {[llength $codes] ? [join $codes ", "] : "none"}] |"
            append row_short " [sum [lmap window $windows {dict get $window short}]] |"
        }
        set pins [dict get $cosim pins]
        set late [format %.2f [expr {[dict get $pins worst] * 1e9}]]
        if {[dict get $pins missing]} {
            append late ", [dict get $pins missing] never"
        }
        append row_pins " $late | - |"
        set released [dict get $pins released]
        if {$released eq ""} {
            append row_release " none | - |"
        } else {
            append row_release " [format %.1f [expr {$released * 1e9}]] | - |"
        }
        set widths [dict get $pins widths]
        if {[llength $widths]} {
            set low [format %.1f [expr {[tcl::mathfunc::min {*}$widths] * 1e9}]]
            set high [format %.1f [expr {[tcl::mathfunc::max {*}$widths] * 1e9}]]
            append row_boost " [expr {$low eq $high ? $low : "$low to $high"}] | - |"
        } else {
            append row_boost " none | - |"
        }
    }
    lappend lines $row_extra $row_codes $row_short $row_pins $row_release $row_boost ""
    set extra 0
    set short 0
    set missing 0
    set late 0.0
    foreach cosim $cosims model $models {
        foreach side [list $cosim $model] {
            foreach window [dict get $side search windows] {
                incr extra [dict get $window extra]
                incr short [dict get $window short]
            }
        }
        incr missing [dict get $cosim pins missing]
        set late [expr {max($late, [dict get $cosim pins worst])}]
    }
    if {$extra == 0 && $short == 0 && $missing == 0} {
        lappend lines "Neither search shows an extra beat edge or a false pulse, and every code reached\
            the pins within [format %.2f [expr {$late * 1e9}]] ns of the logic's output." ""
    }

    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tools/cosim_record.tcl RECORD LOG ..."
        exit 1
    }
    set points {}
    set cosims {}
    set models {}
    if {[catch {
        foreach log [lrange $argv 1 end] {
            set point [read_point $log]
            lappend points $point
            lappend cosims [cosim_search $point]
            lappend models [model_search $point]
        }
        write_record [lindex $argv 0] $points $cosims $models
    } message]} {
        puts stderr "Error: cosim record: $message"
        exit 1
    }
    foreach point $points cosim $cosims model $models {
        set ours [dict get $cosim search]
        set theirs [dict get $model search]
        puts "[point_name $point]: co-simulation [outcome $ours] after [us [expr {[dict get $ours end] - [dict get $ours release]}]] us,\
            model [outcome $theirs] after [us [expr {[dict get $theirs end] - [dict get $theirs release]}]] us,\
            model beat [format %.1f [dict get $model beat_khz]] kHz, [dict get $point cpu_s] CPU s"
    }
    puts "wrote [lindex $argv 0]"
}
