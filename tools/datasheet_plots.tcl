#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# datasheet_plots.tcl    datasheet curves from the fitted model
# ------------------------------------------------------------------------------

# usage: datasheet_plots.tcl RUN
# Generates doc/frequency_vs_resistance.png, doc/frequency_vs_code.png,
# doc/frequency_vs_temperature.png and doc/beat_calibrated.png, with
# build/plots/summary.txt for the datasheet's text. The model runs in Icarus
# with each corner's committed parameter set, under the model bench's
# testbench and the calibration logic of rtl/. The transistor points on the
# temperature curves are the model bench's, read from RUN, the folder of a
# sign-off run of frisk_ring.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools model_run.tcl]

proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: datasheet_plots.tcl RUN"
}
set run [file normalize [lindex $argv 0]]

# corner   macro suffix   supply   temperature
set corners {
    tt       TT           1.80     27
    ss_cold  SS_COLD      1.62     -40
    ff_hot   FF_HOT       1.98     125
}

set out_dir [file join $root build plots]
set doc_dir [file join $root doc]

set power_up_code 32
set middle_kohm   2.5

# sweeps in whole steps, so that no step accumulates rounding
set resistance_points {}
for {set step 0} {$step <= 20} {incr step} {
    lappend resistance_points [format %.3f [expr {2.25 + 0.025 * $step}]]
}
set code_points {}
for {set code 0} {$code < 64} {incr code} {
    lappend code_points $code
}
# the temperature curves, at the corner's own supply
set temperature_pairs {{0 2.500} {32 2.500}}
set temperature_points {}
for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
    lappend temperature_points $celsius
}

set calibrated_points {}
for {set step 0} {$step <= 50} {incr step} {
    lappend calibrated_points [format %.2f [expr {2.25 + 0.01 * $step}]]
}

# ------------------------------------------------------------------------------
# Tools and sources
# ------------------------------------------------------------------------------

foreach tool {iverilog vvp gnuplot} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
if {![file isfile [file join $root model frisk_ring_params.svh]]} {
    fail "[file join $root model frisk_ring_params.svh] is missing"
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

# {frequencies calibrations} of one corner, in the order of the points
proc run_corner {corner macro vdd temp} {
    global root out_dir resistance_points code_points calibrated_points middle_kohm power_up_code \
        temperature_pairs temperature_points
    set dir [file join $out_dir $corner]
    file mkdir $dir
    file delete -force [file join $dir model.vvp] [file join $dir model.log]

    write_file [file join $dir params.svh] \
        "`include \"frisk_ring_params.svh\"\n`define FRISK_RING_FIT `FRISK_RING_$macro\n"
    set lines {}
    foreach kohm $resistance_points {
        lappend lines "$power_up_code $kohm $vdd $temp"
    }
    foreach code $code_points {
        lappend lines "$code $middle_kohm $vdd $temp"
    }
    foreach pair $temperature_pairs {
        foreach celsius $temperature_points {
            lappend lines "$pair $vdd $celsius"
        }
    }
    write_file [file join $dir points.txt] "[join $lines \n]\n"
    write_file [file join $dir calibrated.txt] "[join $calibrated_points \n]\n"

    if {[catch {model_run $root $dir $vdd $temp [list +points=points.txt]} log]} {
        fail "$corner: $log"
    }

    set frequencies {}
    set calibrations {}
    foreach line [split $log \n] {
        if {[regexp {^point (\d+) (\S+)$} $line -> index word]} {
            if {$index != [llength $frequencies]} {
                fail "$corner: model.log: point $index out of order"
            }
            if {[catch {measure::Number $word "frequency"} hz] || $hz <= 0.0} {
                fail "$corner: model.log: bad frequency in \"$line\""
            }
            lappend frequencies $hz
        } elseif {[regexp {^calibrated (\S+) vdd \S+ temp \S+ code (\d+) lock ([01]) no_lock ([01]) cycles \d+ beat_hz (\S+)$} \
                $line -> kohm code lock no_lock word]} {
            set expected [lindex $calibrated_points [llength $calibrations]]
            if {$expected eq "" || abs($kohm - $expected) > 1e-4} {
                fail "$corner: model.log: calibration at $kohm kOhm out of order"
            }
            if {[catch {measure::Number $word "beat"} hz]} {
                fail "$corner: model.log: bad beat in \"$line\""
            }
            lappend calibrations [list $expected $code $lock $no_lock $hz]
        } elseif {[string trim $line] ne "" && ![regexp {: \$finish called at } $line]} {
            fail "$corner: model.log: unparsed line \"$line\""
        }
    }
    set wanted [expr {[llength $resistance_points] + [llength $code_points]
                      + [llength $temperature_pairs] * [llength $temperature_points]}]
    if {[llength $frequencies] != $wanted} {
        fail "$corner: the model gave [llength $frequencies] of $wanted frequencies"
    }
    if {[llength $calibrations] != [llength $calibrated_points]} {
        fail "$corner: the model gave [llength $calibrations] of [llength $calibrated_points] calibrations"
    }
    return [list $frequencies $calibrations]
}

set results {}
foreach {corner macro vdd temp} $corners {
    dict set results $corner [run_corner $corner $macro $vdd $temp]
}

# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

# {celsius MHz} of the model bench's transistor points at a code and sensor
# value and the corner's own supply, from the run's command log
proc ring_points {corner code kohm vdd} {
    set path [file join $::run spec model $corner command.log]
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    set pattern [format {^ring_mhz_c%d_r%d_v%d_t(m?)(\d+) = (\S+)$} $code \
        [expr {round($kohm * 1000)}] [expr {round($vdd * 100)}]]
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> minus celsius word]} {
            lappend found [expr {$minus eq "m" ? -$celsius : $celsius}] \
                [measure::Number $word "transistor frequency"]
        }
    }
    return [lsort -stride 2 -integer -index 0 $found]
}

# A search that ends in no-lock has no calibrated beat and is drawn at 0 kHz.
proc beat_khz {calibration} {
    lassign $calibration kohm code lock no_lock hz
    return [expr {$lock && !$no_lock ? $hz / 1e3 : 0.0}]
}

set no_locks {}
foreach {corner macro vdd temp} $corners {
    lassign [dict get $results $corner] frequencies calibrations
    set count [llength $resistance_points]
    set dir [file join $out_dir $corner]

    set lines {}
    foreach kohm $resistance_points hz [lrange $frequencies 0 $count-1] {
        lappend lines [format "%s %.6f" $kohm [expr {$hz / 1e6}]]
    }
    write_file [file join $dir resistance.dat] "[join $lines \n]\n"

    set lines {}
    set first_code $count
    set count [expr {$count + [llength $code_points]}]
    foreach code $code_points hz [lrange $frequencies $first_code $count-1] {
        lappend lines [format "%d %.6f" $code [expr {$hz / 1e6}]]
    }
    write_file [file join $dir code.dat] "[join $lines \n]\n"

    # model curves, then the transistor points of the model bench
    foreach pair $temperature_pairs {
        lassign $pair code kohm
        set lines {}
        foreach celsius $temperature_points hz [lrange $frequencies $count \
                [expr {$count + [llength $temperature_points] - 1}]] {
            lappend lines [format "%d %.6f" $celsius [expr {$hz / 1e6}]]
        }
        incr count [llength $temperature_points]
        write_file [file join $dir temperature_c$code.dat] "[join $lines \n]\n"

        set lines {}
        foreach {celsius mhz} [ring_points $corner $code $kohm $vdd] {
            lappend lines [format "%d %.6f" $celsius $mhz]
        }
        if {[llength $lines] < 2} {
            fail "$corner: fewer than two transistor temperatures at code $code in $::run"
        }
        write_file [file join $dir ring_c$code.dat] "[join $lines \n]\n"
    }

    set lines {}
    set missed 0
    foreach calibration $calibrations {
        lassign $calibration kohm code lock no_lock
        if {!$lock || $no_lock} {
            incr missed
        }
        lappend lines [format "%s %.3f %d %d" $kohm [beat_khz $calibration] $code $lock]
    }
    write_file [file join $dir calibrated.dat] "[join $lines \n]\n"
    dict set no_locks $corner $missed
}

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

# corner   colour
set styles {
    tt       #1f5fbf
    ss_cold  #2e8b3e
    ff_hot   #c03030
}

proc corner_title {corner vdd temp} {
    return [format "%s (%.2f V, %d C)" $corner $vdd $temp]
}

proc curves {file using extra} {
    global corners styles out_dir
    set items {}
    foreach {corner macro vdd temp} $corners {
        lappend items [format {"%s" using %s with linespoints lw 2 pt 7 ps 0.5 lc rgb "%s" title "%s%s"} \
            [file join $out_dir $corner $file] $using [dict get $styles $corner] \
            [corner_title $corner $vdd $temp] [dict get $extra $corner]]
    }
    return $items
}

set blank [dict create tt "" ss_cold "" ff_hot ""]
set missed_notes {}
foreach {corner macro vdd temp} $corners {
    set missed [dict get $no_locks $corner]
    dict set missed_notes $corner [expr {$missed ? ", $missed no-lock" : ""}]
}

set png_resistance [file join $doc_dir frequency_vs_resistance.png]
set png_code       [file join $doc_dir frequency_vs_code.png]
set png_beat       [file join $doc_dir beat_calibrated.png]
set png_temperature [file join $doc_dir frequency_vs_temperature.png]

# model lines and transistor points of both pairs, one colour a corner
set items {}
foreach {corner macro vdd temp} $corners {
    set colour [dict get $styles $corner]
    foreach pair $temperature_pairs dash {1 2} {
        set code [lindex $pair 0]
        lappend items [format {"%s" using 1:2 with lines lw 2 dt %d lc rgb "%s" title "%s, code %d"} \
            [file join $out_dir $corner temperature_c$code.dat] $dash $colour $corner $code]
        lappend items [format {"%s" using 1:2 with points pt 7 ps 1.0 lc rgb "%s" notitle} \
            [file join $out_dir $corner ring_c$code.dat] $colour]
    }
}

set script {
set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set grid lc rgb "#d8d8d8"
set key top right box opaque samplen 2 font ",9"
set border lw 1
}

append script "
set output \"$png_resistance\"
set title \"Ring frequency at code $power_up_code against sensor resistance\\nmodel fitted to the extracted core\" font \",10\"
set xlabel \"Sensor resistance, each leg (kOhm)\"
set ylabel \"Ring frequency (MHz)\"
set xrange \[2.25:2.75\]
set yrange \[*:*\]
set offsets 0, 0, graph 0.3, 0
set key top right
plot [join [curves resistance.dat 1:2 $blank] {, }]
unset output

set output \"$png_code\"
set title \"Ring frequency against trim code at $middle_kohm kOhm\\nmodel fitted to the extracted core\" font \",10\"
set xlabel \"Trim code\"
set xrange \[0:63\]
set xtics 8
set offsets 0, 0, 0, 0
set key top left
plot [join [curves code.dat 1:2 $blank] {, }], \\
    20.0 with lines lw 1.5 dt 2 lc rgb \"#404040\" title \"20 MHz reference\", \\
    20.1 with lines lw 1.5 dt 3 lc rgb \"#8a5a00\" title \"beat window, 20.1 and 20.5 MHz\", \\
    20.5 with lines lw 1.5 dt 3 lc rgb \"#8a5a00\" notitle
unset output

set output \"$png_temperature\"
set title \"Ring frequency against temperature at 2.5 kOhm and each corner's supply\\nmodel (lines) and extracted core (points)\" font \",10\"
set xlabel \"Temperature (C)\"
set ylabel \"Ring frequency (MHz)\"
set xrange \[-40:125\]
set xtics 20
set yrange \[*:*\]
set offsets 0, 0, graph 0.1, graph 0.1
set key outside right top
plot [join $items {, }]
unset output
set key inside

set output \"$png_beat\"
set title \"Beat after calibration against sensor resistance\\nmodel fitted to the extracted core\" font \",10\"
set xlabel \"Sensor resistance, each leg (kOhm)\"
set ylabel \"Beat frequency (kHz)\"
set xrange \[2.25:2.75\]
set xtics autofreq
set yrange \[0:650\]
set key at graph 0.98, graph 0.42 right top
set label 1 \"A search that ends in no-lock is drawn at 0 kHz.\" at graph 0.02, graph 0.05 font \",9\"
plot [join [curves calibrated.dat 1:2 $missed_notes] {, }], \\
    100 with lines lw 1.5 dt 3 lc rgb \"#8a5a00\" title \"beat window, 100 and 500 kHz\", \\
    500 with lines lw 1.5 dt 3 lc rgb \"#8a5a00\" notitle
unset output
"

set gnuplot_script [file join $out_dir datasheet.gp]
write_file $gnuplot_script $script

# Any word from gnuplot is a warning or an error, so the plots stop on it.
foreach png [list $png_resistance $png_code $png_temperature $png_beat] {
    file delete -force $png
}
if {[catch {exec gnuplot $gnuplot_script 2>@1} message] || [string trim $message] ne ""} {
    fail "gnuplot: $message"
}
foreach png [list $png_resistance $png_code $png_temperature $png_beat] {
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

proc frequency_at {corner kohm} {
    set index [lsearch -exact $::resistance_points [format %.3f $kohm]]
    return [expr {[lindex [dict get $::results $corner] 0 $index] / 1e6}]
}
proc code_frequency {corner code} {
    set index [expr {[llength $::resistance_points] + $code}]
    return [expr {[lindex [dict get $::results $corner] 0 $index] / 1e6}]
}
proc calibration_at {corner kohm} {
    set index [lsearch -exact $::calibrated_points [format %.2f $kohm]]
    return [lindex [dict get $::results $corner] 1 $index]
}

# the commit, and whether the calibration logic run differs from it
set commit unknown
set changed ""
if {![catch {exec git -C $root rev-parse --short HEAD} head]} {
    set commit $head
    if {[catch {exec git -C $root status --porcelain -- rtl/frisk_cal.sv} state] || $state ne ""} {
        set changed ", calibration logic not as committed"
    }
}

set lines [list "Datasheet figures from the model fitted to the extracted core" \
    "(tools/datasheet_plots.tcl at commit $commit$changed)" ""]
lappend lines [format "%-8s %-34s %10s %10s %10s" corner figure 2.25 2.5 2.75]
foreach {corner macro vdd temp} $corners {
    set row [format "%-8s %-34s" $corner "frequency at code 32 (MHz)"]
    foreach kohm {2.25 2.5 2.75} {
        append row [format " %10.4f" [frequency_at $corner $kohm]]
    }
    lappend lines $row
    set row [format "%-8s %-34s" $corner "locked code"]
    set beats [format "%-8s %-34s" $corner "calibrated beat (kHz)"]
    foreach kohm {2.25 2.5 2.75} {
        lassign [calibration_at $corner $kohm] - code lock no_lock
        append row [format " %10s" [expr {$lock && !$no_lock ? $code : "no-lock"}]]
        append beats [format " %10.1f" [beat_khz [calibration_at $corner $kohm]]]
    }
    lappend lines $row $beats
}
lappend lines "" [format "%-8s %-34s %10s %10s" corner "frequency at 2.5 kOhm (MHz)" "code 0" "code 63"]
foreach {corner macro vdd temp} $corners {
    lappend lines [format "%-8s %-34s %10.4f %10.4f" $corner "" \
        [code_frequency $corner 0] [code_frequency $corner 63]]
}
lappend lines "" "no-lock searches from 2.25 to 2.75 kOhm in 0.01 steps:"
foreach {corner macro vdd temp} $corners {
    lappend lines [format "%-8s %d of %d" $corner [dict get $no_locks $corner] [llength $calibrated_points]]
}
write_file [file join $out_dir summary.txt] "[join $lines \n]\n"
puts [join $lines \n]
