# ------------------------------------------------------------------------------
# frisk_core_png.tcl    generates doc/frisk_core_layout.png from the core
# ------------------------------------------------------------------------------

set gds     build/layout/frisk_core.gds
set flat    build/layout/frisk_core_flat
set png     doc/frisk_core_layout.png
set width   1000

# Magic's own plot takes its colours from the display styles, which a run
# without graphics never loads, so the flattened layout is painted here.

# layer         red green blue opacity
set colours {
    nwell        {200 190  90 0.30}
    ndiff        { 40 160  60 0.60}
    pdiff        { 40 160  60 0.60}
    ndiffc       { 40 160  60 0.60}
    pdiffc       { 40 160  60 0.60}
    psubdiff     { 40 160  60 0.60}
    nsubdiff     { 40 160  60 0.60}
    psubdiffcont { 40 160  60 0.60}
    nsubdiffcont { 40 160  60 0.60}
    poly         {210  40  40 0.60}
    polycont     {210  40  40 0.60}
    nmos         {210  40  40 0.60}
    nmoslvt      {210  40  40 0.60}
    pmos         {210  40  40 0.60}
    ppolyres     {140  50  20 0.70}
    xpolycontact {140  50  20 0.70}
    metal1       { 60  90 220 0.45}
    metal2       {200  60 200 0.40}
    metal3       { 40 180 200 0.35}
    mimcap       {230 150  40 0.50}
    metal4       {120  90  40 0.30}
}

# ------------------------------------------------------------------------------
# Layout to rectangles
# ------------------------------------------------------------------------------

proc flatten_core {} {
    gds read $::gds
    load frisk_core
    flatten -nolabels frisk_core_flat
    load frisk_core_flat
    save $::flat
}

# {layer {x1 y1 x2 y2 ...}} in um
proc rectangles {path} {
    set file [open $path.mag r]
    set text [read $file]
    close $file
    set unit [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set found {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[dict exists $::colours $layer] && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc paint_image {found} {
    set xs {}
    set ys {}
    dict for {layer boxes} $found {
        foreach {x1 y1 x2 y2} $boxes {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    set left [tcl::mathfunc::min {*}$xs]
    set bottom [tcl::mathfunc::min {*}$ys]
    set scale [expr {($::width - 1) / ([tcl::mathfunc::max {*}$xs] - $left)}]
    set height [expr {int(ceil(([tcl::mathfunc::max {*}$ys] - $bottom) * $scale)) + 1}]
    set rows [lrepeat $height [string repeat \xff\xff\xff $::width]]

    # Each layer's tiles are disjoint, so each pixel is blended once a layer.
    dict for {layer settings} $::colours {
        if {![dict exists $found $layer]} {
            continue
        }
        lassign $settings red green blue opacity
        foreach {x1 y1 x2 y2} [dict get $found $layer] {
            set c1 [expr {int(($x1 - $left) * $scale)}]
            set c2 [expr {max($c1, int(($x2 - $left) * $scale) - 1)}]
            set r1 [expr {$height - 1 - int(($y2 - $bottom) * $scale)}]
            set r2 [expr {max($r1, $height - 1 - int(($y1 - $bottom) * $scale) - 1)}]
            for {set r $r1} {$r <= $r2} {incr r} {
                set row [lindex $rows $r]
                binary scan [string range $row [expr {3 * $c1}] [expr {3 * $c2 + 2}]] cu* old
                set new {}
                foreach {r0 g0 b0} $old {
                    lappend new [expr {int($r0 + ($red - $r0) * $opacity)}] \
                        [expr {int($g0 + ($green - $g0) * $opacity)}] [expr {int($b0 + ($blue - $b0) * $opacity)}]
                }
                lset rows $r [string replace $row [expr {3 * $c1}] [expr {3 * $c2 + 2}] [binary format cu* $new]]
            }
        }
    }
    return [list $::width $height $rows]
}

# ------------------------------------------------------------------------------
# PNG writer
# ------------------------------------------------------------------------------

proc chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

# 8-bit RGB, every row with filter type 0
proc write_png {path image} {
    lassign $image columns height rows
    set raw {}
    foreach row $rows {
        append raw \x00 $row
    }
    set file [open $path wb]
    puts -nonewline $file \x89PNG\r\n\x1a\n
    puts -nonewline $file [chunk IHDR [binary format IIccccc $columns $height 8 2 0 0 0]]
    puts -nonewline $file [chunk IDAT [zlib compress $raw 9]]
    puts -nonewline $file [chunk IEND ""]
    close $file
}

proc picture {} {
    flatten_core
    write_png $::png [paint_image [rectangles $::flat]]
}

if {[catch picture message]} {
    puts stderr "frisk_core_png.tcl: $message"
    exit 1
}
quit -noprompt
