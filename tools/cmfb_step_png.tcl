#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cmfb_step_png.tcl    generates doc/cmfb_step.png from the step run
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: cmfb_step_png.tcl RUN_FOLDER PNG"
    exit 1
}
lassign $argv folder png

# plot window and grid
set width    480
set height   300
set margin   20
set from     30e-9
set to       350e-9
set grid_t   50e-9
set grid_v   10e-3
set step_at  50e-9

# The three taps nearly coincide, so each is drawn thinner than the one
# before it and all three stay visible.
# tap          red green blue   pixels
set colours {
    0          {{ 30  80 200}   6}
    1          {{200  40  40}   4}
    2          {{ 30 150  60}   2}
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# {time change} of each tap in its own step run, against its level before
proc responses {folder} {
    set found {}
    foreach k {0 1 2} {
        set wave [measure::read_wave [file join $folder step$k.txt]]
        set time [dict get $wave time]
        set values [lindex [dict get $wave values] $k]
        set before [lindex $values [lsearch -sorted -real -bisect $time $::step_at]]
        set points {}
        foreach t $time v $values {
            if {$t >= $::from && $t <= $::to} {
                lappend points $t [expr {$v - $before}]
            }
        }
        dict set found $k $points
    }
    return $found
}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc paint {found} {
    set low 0.0
    set high 0.0
    dict for {k points} $found {
        foreach {t v} $points {
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
    }
    set low [expr {$::grid_v * floor($low / $::grid_v)}]
    set high [expr {$::grid_v * ceil($high / $::grid_v)}]
    set plot_w [expr {$::width - 2 * $::margin}]
    set plot_h [expr {$::height - 2 * $::margin}]
    set pixels [lrepeat $::height [lrepeat $::width {255 255 255}]]

    # grid, with the zero line darker
    for {set t $::from} {$t <= $::to + 1e-12} {set t [expr {$t + $::grid_t}]} {
        set x [expr {$::margin + int(($t - $::from) / ($::to - $::from) * ($plot_w - 1))}]
        for {set y $::margin} {$y < $::height - $::margin} {incr y} {
            lset pixels $y $x {210 210 210}
        }
    }
    for {set v $low} {$v <= $high + 1e-9} {set v [expr {$v + $::grid_v}]} {
        set y [expr {$::height - $::margin - 1 - int(($v - $low) / ($high - $low) * ($plot_h - 1))}]
        set shade [expr {abs($v) < 1e-9 ? {120 120 120} : {210 210 210}}]
        for {set x $::margin} {$x < $::width - $::margin} {incr x} {
            lset pixels $y $x $shade
        }
    }

    # curves
    dict for {k points} $found {
        lassign [dict get $::colours $k] colour thickness
        set last {}
        foreach {t v} $points {
            set x [expr {$::margin + int(($t - $::from) / ($::to - $::from) * ($plot_w - 1))}]
            set y [expr {$::height - $::margin - 1 - int(($v - $low) / ($high - $low) * ($plot_h - 1))}]
            if {[llength $last]} {
                lassign $last x0 y0
                set count [expr {max(abs($x - $x0), abs($y - $y0), 1)}]
                for {set i 0} {$i <= $count} {incr i} {
                    set px [expr {$x0 + round(($x - $x0) * $i / double($count))}]
                    set py [expr {$y0 + round(($y - $y0) * $i / double($count))}]
                    for {set dy 0} {$dy < $thickness} {incr dy} {
                        set row [expr {min(max($py + $dy - $thickness / 2, 0), $::height - 1)}]
                        lset pixels $row $px $colour
                    }
                }
            }
            set last [list $x $y]
        }
    }
    return $pixels
}

# ------------------------------------------------------------------------------
# PNG writer
# ------------------------------------------------------------------------------

proc chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

# 8-bit RGB, every row with filter type 0
proc write_png {path pixels} {
    set raw {}
    foreach row $pixels {
        append raw \x00 [binary format cu* [concat {*}$row]]
    }
    set file [open $path wb]
    puts -nonewline $file \x89PNG\r\n\x1a\n
    puts -nonewline $file [chunk IHDR [binary format IIccccc $::width $::height 8 2 0 0 0]]
    puts -nonewline $file [chunk IDAT [zlib compress $raw 9]]
    puts -nonewline $file [chunk IEND ""]
    close $file
}

if {[catch {write_png $png [paint [responses $folder]]} message]} {
    puts stderr "cmfb_step_png.tcl: $message"
    exit 1
}
