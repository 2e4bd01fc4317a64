# ------------------------------------------------------------------------------
# frisk_core.tcl    Magic layout of the ring core
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Model, total width, length and fingers, as in the schematic. Each finger is
# drawn as one generator cell, so that matched devices can be interleaved. The
# oxide capacitors are one generator cell each, in a guard ring of their own.

array set device {
    pair         {sky130_fd_pr__nfet_01v8_lvt  100    0.5   10}
    load         {sky130_fd_pr__pfet_01v8       50    0.5    5}
    tail         {sky130_fd_pr__nfet_01v8       50    1      5}
    cmfb_in      {sky130_fd_pr__nfet_01v8_lvt    8    1      2}
    cmfb_tail    {sky130_fd_pr__nfet_01v8        8    1      2}
    cmfb_load    {sky130_fd_pr__pfet_01v8        8    0.5    2}
    kick_up      {sky130_fd_pr__pfet_01v8        0.84 0.15   1}
    kick_en      {sky130_fd_pr__pfet_01v8        0.84 0.15   1}
    kick_off     {sky130_fd_pr__nfet_01v8        0.42 0.15   1}
    kick_sink    {sky130_fd_pr__nfet_01v8        0.42 4      1}
    kick_invn    {sky130_fd_pr__nfet_01v8        0.42 0.15   1}
    kick_invp    {sky130_fd_pr__pfet_01v8        0.84 0.15   1}
    kick_n       {sky130_fd_pr__nfet_01v8        2    0.15   1}
    kick_p       {sky130_fd_pr__pfet_01v8        4    0.15   1}
    load_oxide   {sky130_fd_pr__pfet_01v8       66    4     10}
    sense_oxide  {sky130_fd_pr__pfet_01v8       38.5  4      7}
}

# poly segment length, and MIM width and length (um)
set leg_length   4.25
set load_mim     {46 28.14}
set sense_mim    {46 16.22}
set kick_mim     {5 5}

# one letter a finger: D dummy, A and B the two devices, T a tail
set pattern(pair)       DABBAABBAABBAABBAABBAD
set pattern(load)       DABBABAABBAD
set pattern(tail)       DTTTTTD
set pattern(cmfb_in)    DABBAD
set pattern(cmfb_tail)  DTTD
set pattern(cmfb_load)  DABBAD

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# One slice a stage, all three drawn by one procedure. Slice 0 is the sense
# stage. Its inputs come back from slice 2 on two lines under the core.

set slice_pitch  57.0
set slice_x0     18.0
set channel_x    {tail 33.6 pgate 34.8 d1 36.0 nbias 37.2 vcm 38.4 ct 39.6 outp 40.8 outn 42.0}

# rail centre lines
set vss_low      0.0
set vss_mid      14.6
set vdd_rail     43.2
set vss_high     45.5
set nwell_span   {28.6 43.9}

# diffusion edges: bottom of NMOS rows, top of PMOS rows
set row_n2       1.2
set row_n1       15.6
set row_p1       42.0
set kick_n_row   4.0
set kick_p_row   39.0

# metal2 buses of the rows
set bus_n2       {src 1.9 d1 3.2 pgate 4.5 tail 7.5 nbias 12.1 ct 12.9 vcm 13.7}
set bus_n1       {tail 17.6 outn 20.6 outp 23.6 inp 26.8 inn 27.7}
set bus_p1       {pgate 29.6 d1 30.5 outn 34.0 outp 37.0 d1_sd 39.0 pgate_sd 40.6}

# metal4 lines under the core
set line_y       {nbias -2.4 vcm -3.6 wrap_inp -5.0 wrap_inn -6.2}

# MIM slots and poly legs
# Each slot holds a node's MIM with the node's oxide capacitor above it. A
# reference node fills 37.7 um of the slot, so either device can grow without
# moving anything else. The upper slots' contents set the core's top edge.
# The gate's via stack sits oxide_gap above its MIM, which keeps its metal3
# 1.34 um from the capacitor (capm.11).
set mim_y0       48.5
set mim_slot     58.4
set mim_gap      2.4
set oxide_gap    1.6
set leg_x        49.5
set leg_y        6.485
set tap_y        15.4

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc f {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [f [expr {min($x1, $x2)}]] [f [expr {min($y1, $y2)}]] \
        [f [expr {max($x1, $x2)}]] [f [expr {max($y1, $y2)}]]
    paint $layer
}

# The metal below a via gets a pad longer up and down, the metal above one
# longer left and right, for the end-of-line enclosure rules.
proc via {layer x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    set long [expr {$half + 0.05}]
    lassign [dict get {mcon {li metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $layer] below above
    rect $below [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    rect $above [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# labels are written last, the ports in the schematic's order
proc pin {name layer x y} {
    lappend ::pins $name [list $layer $x $y]
}

# generator cell with its bounding box centred on x y
proc place {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    move to [f [expr {$x - $width / 2.0}]] [f [expr {$y - $height / 2.0}]]
    select clear
}

# substrate (p) or well (n) tap strip under a first-metal rail
proc tap_strip {kind x1 x2 y} {
    lassign [dict get {p {psc psd} n {nsc nsd}} $kind] contact diffusion
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# metal2 strap between two vss rails
proc vss_strap {x y1 y2} {
    vwire metal2 $x $y1 $y2 0.6
    via via1 $x $y1 0.3
    via via1 $x $y2 0.3
}

# via lists of two rows together
proc merge {first second} {
    dict for {net xs} $second {
        dict lappend first $net {*}$xs
    }
    return $first
}

# letters of a pattern to units, after checking the finger count
proc units {kind letters meaning} {
    set fingers [lindex $::device($kind) 3]
    set result {}
    foreach letter [split $letters ""] {
        lappend result [dict get $meaning $letter]
    }
    foreach letter [dict keys $meaning] {
        set count [llength [lsearch -all [split $letters ""] $letter]]
        if {$letter ne "D" && $count != $fingers} {
            error "pattern $letters has $count of $letter, $kind has $fingers fingers"
        }
    }
    return $result
}

# metal2 bus through every via of a net, out to its channel line
proc bus {found net y {reach {}} {width 0.5}} {
    set xs [dict get $found $net]
    if {$reach ne ""} {
        lappend xs $reach
    }
    hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $width
}

# ------------------------------------------------------------------------------
# Row of single-finger devices
# ------------------------------------------------------------------------------
# units: {gate source drain} for each finger, or "dummy". NMOS rows have the
# gate contacts on top and their rail below; PMOS rows are the mirror image.
# A terminal whose bus lies over the diffusion gets a via there. Any other is
# carried on its first-metal strip, away from the gate contact, to its bus or
# rail. Returns the via positions, net by net.

proc row {prefix kind x0 edge units buses rail} {
    lassign $::device($kind) model total length fingers
    set width [expr {double($total) / $fingers}]
    set pmos [string match *pfet* $model]
    set pitch [expr {$length + 0.85}]
    set strip [expr {$length / 2.0 + 0.145}]
    if {$pmos} {
        lassign [list $edge [expr {$edge - $width}]] top bottom
        set pad [expr {$bottom - 0.34}]
        set options {topc 0 botc 1}
    } else {
        lassign [list [expr {$edge + $width}] $edge] top bottom
        set pad [expr {$top + 0.34}]
        set options {topc 1 botc 0}
    }
    set centre [expr {($top + $bottom) / 2.0}]

    # The generator centres its cell with the gate contact and the well, so
    # the diffusion lies off the cell centre by this much.
    set shift [expr {$pmos ? -0.095 : 0.155}]

    set found {}
    set index 0
    foreach unit $units {
        set x [expr {$x0 + $pitch / 2.0 + $index * $pitch}]
        place ${prefix}_$index $model $x [expr {$centre + $shift}] w $width l $length nf 1 guard 0 {*}$options
        incr index

        if {$unit eq "dummy"} {
            set reach [expr {$length / 2.0 + 0.26}]
            set far [expr {$pmos ? $bottom - 0.44 : $top + 0.39}]
            rect metal1 [expr {$x - $reach}] $far [expr {$x + $reach}] $rail
            continue
        }

        lassign $unit gate source drain
        foreach net [list $source $drain] side {-1 1} {
            set sx [expr {$x + $side * $strip}]
            if {$net in {vss vdd}} {
                vwire metal1 $sx $centre $rail 0.23
                continue
            }
            set y [dict get $buses $net]
            if {$y < $bottom + 0.15 || $y > $top - 0.15} {
                vwire metal1 $sx $centre $y 0.23
            }
            via via1 $sx $y 0.26
            dict lappend found $net $sx
        }

        if {$gate eq $source} {
            # gate tied to source: bridge from the contact to the source strip
            set y1 [expr {$pmos ? $bottom - 0.44 : $top - 0.1}]
            set y2 [expr {$pmos ? $bottom + 0.1 : $top + 0.39}]
            rect metal1 [expr {$x - $strip - 0.115}] $y1 [expr {$x - 0.04}] $y2
        } else {
            set y [dict get $buses $gate]
            vwire metal1 $x $pad $y 0.26
            via via1 $x $y 0.26
            dict lappend found $gate $x
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Stage slice: stage, CMFB amplifier and MIMs
# ------------------------------------------------------------------------------

proc slice {index inp inn outp outn ct} {
    global slice_pitch slice_x0 channel_x bus_n2 bus_n1 bus_p1 pattern
    set x [expr {$slice_x0 + $index * $slice_pitch}]
    set name s$index
    foreach {net offset} $channel_x {
        set channel($net) [expr {$x + $offset}]
    }

    # tail and CMFB NMOS
    set found [row ${name}_tail tail [expr {$x + 1.0}] $::row_n2 \
        [units tail $pattern(tail) {D dummy T {nbias vss tail}}] $bus_n2 $::vss_low]
    set found [merge $found [row ${name}_cmfb_in cmfb_in [expr {$x + 14.3}] $::row_n2 \
        [units cmfb_in $pattern(cmfb_in) {D dummy A {ct src d1} B {vcm src pgate}}] $bus_n2 $::vss_low]]
    set found [merge $found [row ${name}_cmfb_tail cmfb_tail [expr {$x + 25.4}] $::row_n2 \
        [units cmfb_tail $pattern(cmfb_tail) {D dummy T {nbias vss src}}] $bus_n2 $::vss_low]]
    bus $found src [dict get $bus_n2 src]
    foreach net {d1 pgate nbias ct vcm} {
        bus $found $net [dict get $bus_n2 $net] $channel($net)
    }
    bus $found tail [dict get $bus_n2 tail] $channel(tail) 0.8

    # input pair
    set found [row ${name}_pair pair [expr {$x + 1.0}] $::row_n1 \
        [units pair $pattern(pair) {D dummy A {inp tail outn} B {inn tail outp}}] $bus_n1 $::vss_mid]
    foreach net {tail outn outp} {
        bus $found $net [dict get $bus_n1 $net] $channel($net) 0.8
    }
    bus $found inp [dict get $bus_n1 inp] $inp
    bus $found inn [dict get $bus_n1 inn] $inn

    # PMOS loads
    set found [row ${name}_load load [expr {$x + 1.0}] $::row_p1 \
        [units load $pattern(load) {D dummy A {pgate vdd outn} B {pgate vdd outp}}] $bus_p1 $::vdd_rail]
    bus $found pgate [dict get $bus_p1 pgate] $channel(pgate)
    bus $found outn [dict get $bus_p1 outn] $channel(outn) 0.8
    bus $found outp [dict get $bus_p1 outp] $channel(outp) 0.8

    # CMFB diodes, with gate and drain buses apart
    set buses [dict create d1_g [dict get $bus_p1 d1] pgate_g [dict get $bus_p1 pgate] \
                   d1 [dict get $bus_p1 d1_sd] pgate [dict get $bus_p1 pgate_sd]]
    set found [row ${name}_cmfb_load cmfb_load [expr {$x + 18.2}] $::row_p1 \
        [units cmfb_load $pattern(cmfb_load) {D dummy A {d1_g vdd d1} B {pgate_g vdd pgate}}] $buses $::vdd_rail]
    bus $found d1_g [dict get $buses d1_g] $channel(d1)
    bus $found pgate_g [dict get $buses pgate_g] $channel(pgate)
    bus $found d1 [dict get $buses d1] $channel(d1)
    bus $found pgate [dict get $buses pgate] $channel(pgate)

    # channel
    vwire metal3 $channel(tail) [dict get $bus_n2 tail] [dict get $bus_n1 tail]
    vwire metal3 $channel(pgate) [dict get $bus_n2 pgate] [dict get $bus_p1 pgate_sd]
    vwire metal3 $channel(d1) [dict get $bus_n2 d1] [dict get $bus_p1 d1_sd]
    vwire metal3 $channel(ct) [dict get $bus_n2 ct] $::tap_y
    vwire metal3 $channel(outp) 3.0 46.6
    vwire metal3 $channel(outn) 3.9 46.0
    foreach {net y} [list \
            tail  [dict get $bus_n2 tail]  tail  [dict get $bus_n1 tail] \
            pgate [dict get $bus_n2 pgate] pgate [dict get $bus_p1 pgate] pgate [dict get $bus_p1 pgate_sd] \
            d1    [dict get $bus_n2 d1]    d1    [dict get $bus_p1 d1]    d1    [dict get $bus_p1 d1_sd] \
            outn  [dict get $bus_n1 outn]  outn  [dict get $bus_p1 outn] \
            outp  [dict get $bus_n1 outp]  outp  [dict get $bus_p1 outp] \
            nbias [dict get $bus_n2 nbias] vcm   [dict get $bus_n2 vcm]   ct    [dict get $bus_n2 ct]] {
        via via2 $channel($net) $y
    }
    foreach net {nbias vcm} {
        set y [dict get $::line_y $net]
        vwire metal3 $channel($net) $y [dict get $bus_n2 $net]
        via via3 $channel($net) $y
    }
    pin $outp metal3 $channel(outp) 44.0
    pin $outn metal3 $channel(outn) 44.0
    pin $ct metal3 $channel(ct) 14.4
    vss_strap [expr {$x + 0.2}] $::vss_low $::vss_mid

    # MIMs and oxide capacitors: outp in the lower slot, outn in the upper
    lassign [expr {$index == 0 ? $::sense_mim : $::load_mim}] mim_w mim_l
    set oxide [expr {$index == 0 ? "sense_oxide" : "load_oxide"}]
    set mim_x [expr {$x + 25.0}]
    set lower $::mim_y0
    set upper [expr {$::mim_y0 + $::mim_slot + $::mim_gap}]
    set plate [expr {$mim_x - ($mim_w + 1.86) / 2.0}]
    foreach net {p n} base [list $lower $upper] {
        set tie [slot ${name}_$net $oxide $mim_x $base $mim_w $mim_l]
        hwire metal1 $tie [expr {$plate + 0.6}] [expr {$mim_x - [oxide_width $oxide] / 2.0 + 0.1}]
        via via1 [expr {$plate + 0.6}] $tie 0.3
        via via2 [expr {$plate + 0.6}] $tie
    }

    # top plates: outp straight up, outn round the right of the lower slot
    via via3 $channel(outp) 46.6
    vwire metal4 $channel(outp) 46.6 [expr {$::mim_y0 + 1.0}]
    via via3 $channel(outn) 46.0
    set bypass [expr {$x + 49.8}]
    set gap_y [expr {$upper - $::mim_gap / 2.0}]
    hwire metal4 46.0 $channel(outn) $bypass 0.6
    vwire metal4 $bypass 46.0 $gap_y
    hwire metal4 $gap_y $bypass [expr {$x + 44.0}] 0.6
    vwire metal4 [expr {$x + 44.0}] $gap_y [expr {$upper + 1.0}]

    # bottom plates and oxide wells joined on the left, down to the upper vss rail
    rect metal3 $plate [expr {$::mim_y0 + 0.2}] [expr {$plate + 1.2}] [expr {$tie + 0.5}]
    rect metal3 [expr {$x + 2.0}] [expr {$::vss_high - 0.3}] [expr {$x + 3.2}] [expr {$::mim_y0 + 0.4}]
    via via2 [expr {$x + 2.6}] $::vss_high
    via via1 [expr {$x + 2.6}] $::vss_high 0.3
    return [list $channel(outp) $channel(outn)]
}

# ------------------------------------------------------------------------------
# Slot: MIM with its oxide capacitor above
# ------------------------------------------------------------------------------
# The oxide capacitor is a PMOS in accumulation, gate on the node, sources,
# drains and guard ring on vss. Its gate contacts face the MIM, and a via stack
# under their bar meets a metal4 tongue of the MIM's top plate. Returns the
# height of the guard ring's top side, where vss leaves on the left.

proc oxide_width {kind} {
    lassign $::device($kind) model total length fingers
    return [expr {$fingers * ($length + 0.29) + 1.67}]
}

proc slot {name kind x base mim_w mim_l} {
    lassign $::device($kind) model total length fingers
    set width [expr {double($total) / $fingers}]
    set pitch [expr {$length + 0.29}]
    if {$mim_w > 46.0 || [oxide_width $kind] > $mim_w} {
        error "a $mim_w um MIM or $kind is too wide for its slot"
    }

    place ${name}_mim sky130_fd_pr__cap_mim_m3_1 $x [expr {$base + ($mim_l + 0.4) / 2.0}] \
        w $mim_w l $mim_l lmax 0 wmax 0

    # Diffusion edges and well centre. The generator centres its cell on the
    # well, and with the gate contacts below, the diffusion lies 0.18 um above.
    set gate_y [expr {$base + $mim_l + 0.4 + $::oxide_gap}]
    set bottom [expr {$gate_y + 0.75}]
    set top [expr {$bottom + $width}]
    set centre [expr {($bottom + $top) / 2.0 - 0.18}]
    set well_top [expr {$centre + $width / 2.0 + 0.92}]
    if {$well_top > $base + $::mim_slot} {
        error "a $mim_w by $mim_l MIM and $kind do not fit their slot"
    }
    place ${name}_oxide $model $x $centre w $width l $length nf $fingers \
        guard 1 topc 0 botc 1 viagt 100 viagb 0 viagl 0 viagr 0

    # gate contacts joined, down to the top plate
    set reach [expr {($fingers - 1) * $pitch / 2.0 + $length / 2.0 - 0.02}]
    rect metal1 [expr {$x - $reach}] [expr {$bottom - 0.435}] [expr {$x + $reach}] [expr {$bottom - 0.205}]
    rect metal1 [expr {$x - 0.2}] $gate_y [expr {$x + 0.2}] [expr {$bottom - 0.205}]
    via via1 $x $gate_y
    via via2 $x $gate_y
    via via3 $x $gate_y
    vwire metal4 $x [expr {$base + $mim_l - 1.0}] $gate_y

    # sources and drains up to the guard ring
    set ring [expr {$well_top - 0.38}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$x + ($strip - $fingers / 2.0) * $pitch}]
        rect metal1 [expr {$sx - 0.115}] [expr {$top - 0.05}] [expr {$sx + 0.115}] [expr {$ring + 0.05}]
    }
    return [expr {$well_top - 0.265}]
}

# ------------------------------------------------------------------------------
# Reference load: four poly segments ABBA between dummies
# ------------------------------------------------------------------------------
# Leg A (outp to ct) is the outer pair of segments and leg B (ct to outn) the
# inner pair. Every leg end is at the bottom heads, and each leg's two
# segments join at the top, A over metal2 and B over metal1.

proc load_legs {index} {
    global slice_pitch slice_x0 channel_x leg_x leg_y leg_length
    set x [expr {$slice_x0 + $index * $slice_pitch}]
    set cx [expr {$x + $leg_x}]
    place l${index}_legs sky130_fd_pr__res_high_po_1p41 $cx $leg_y w 1.41 l $leg_length nx 6
    lassign [lmap offset {-4.725 -2.835 -0.945 0.945 2.835 4.725} {expr {$cx + $offset}}] \
        dummy_left a_out b_out b_ct a_ct dummy_right
    set head [expr {$leg_length / 2.0 + 0.995}]
    set top [expr {$leg_y + $head}]
    set bottom [expr {$leg_y - $head}]

    # dummies: both heads to the guard ring
    foreach bar [list $dummy_left $dummy_right] side {-1 1} {
        set ring [expr {$cx + $side * 5.995}]
        vwire metal1 $bar $bottom $top 0.6
        hwire metal1 $leg_y $bar $ring 0.6
        via mcon $ring $leg_y 0.17
    }

    # segment joins
    hwire metal1 $top $b_out $b_ct 1.0
    via via1 $a_out $top 0.3
    via via1 $a_ct $top 0.3
    hwire metal2 $top $a_out $a_ct 0.5

    # leg ends to the outputs and the centre tap
    foreach leg [list $a_out $b_out $b_ct $a_ct] net {outp outn ct ct} y {3.0 3.9 2.3 2.3} {
        via via1 $leg $y 0.3
        hwire metal2 $y [expr {$x + [dict get $channel_x $net]}] $leg 0.5
        via via2 [expr {$x + [dict get $channel_x $net]}] $y
    }
    vwire metal3 [expr {$x + [dict get $channel_x ct]}] 2.3 [dict get $::bus_n2 ct]
}

# ------------------------------------------------------------------------------
# Start kick, right of slice 2
# ------------------------------------------------------------------------------

proc kick {} {
    set x [expr {$::slice_x0 + 3 * $::slice_pitch}]
    foreach {net offset} {kick 12.0 kickb 13.2 r2n 14.4 r2p 15.6 nbias 16.8 ready 18.0 en_n 19.2} {
        set channel($net) [expr {$x + $offset}]
    }

    # NMOS: current sink, inverter, switch, its dummy and the disable pull-down
    set buses {kick 1.0 kickb 1.7 r2n 2.4 r2p 3.1 nbias 7.2 kick_g 8.0 en_n 8.8}
    set found {}
    foreach {name kind offset unit} {
        xmki kick_sink 1.0  {nbias  vss kick}
        xmbn kick_invn 6.6  {kick_g vss kickb}
        xmk1 kick_n    7.9  {kick_g vss r2n}
        xmd1 kick_n    9.2  {vss    vss r2p}
        xmko kick_off  10.5 {en_n   vss kick}
    } {
        set found [merge $found [row $name $kind [expr {$x + $offset}] $::kick_n_row [list $unit] $buses $::vss_low]]
    }
    foreach net {kick kickb r2n r2p nbias kick_g en_n} {
        set target $channel([string map {_g ""} $net])
        bus $found $net [dict get $buses $net] $target
        via via2 $target [dict get $buses $net]
    }

    # PMOS: enable and pull-up in series, inverter, switch and its dummy
    # kick_en joins the first two devices alone, so its bus shares a track
    # with kickb, which starts further right.
    set buses {kick 39.8 kickb 40.5 kick_en 40.5 r2p 41.2 r2n 41.9 ready 33.4 kick_g 32.6 kickb_g 31.8 en_n 31.0}
    set found {}
    foreach {name kind offset unit} {
        xmke kick_en   1.0 {en_n    vdd     kick_en}
        xmkp kick_up   2.6 {ready   kick_en kick}
        xmbp kick_invp 4.2 {kick_g  vdd     kickb}
        xmk2 kick_p    5.8 {kickb_g vdd     r2p}
        xmd2 kick_p    7.4 {vdd     vdd     r2n}
    } {
        set found [merge $found [row $name $kind [expr {$x + $offset}] $::kick_p_row [list $unit] $buses $::vdd_rail]]
    }
    bus $found kick_en [dict get $buses kick_en]
    foreach net {kick kickb r2p r2n ready kick_g kickb_g en_n} {
        set target $channel([string map {_g ""} $net])
        bus $found $net [dict get $buses $net] $target
        via via2 $target [dict get $buses $net]
    }

    # channel
    vwire metal3 $channel(kick) 1.0 46.6
    vwire metal3 $channel(kickb) 1.7 40.5
    vwire metal3 $channel(r2n) [dict get $::line_y wrap_inp] 41.9
    vwire metal3 $channel(r2p) [dict get $::line_y wrap_inn] 41.2
    vwire metal3 $channel(nbias) [dict get $::line_y nbias] 7.2
    vwire metal3 $channel(ready) 33.4 36.0
    vwire metal3 $channel(en_n) 8.8 36.0
    via via3 $channel(r2n) [dict get $::line_y wrap_inp]
    via via3 $channel(r2p) [dict get $::line_y wrap_inn]
    via via3 $channel(nbias) [dict get $::line_y nbias]
    pin ready metal3 $channel(ready) 35.5
    pin en_n metal3 $channel(en_n) 35.5
    vss_strap [expr {$x + 0.2}] $::vss_low $::vss_mid

    # kick capacitor over the block
    lassign $::kick_mim mim_w mim_l
    place xcki sky130_fd_pr__cap_mim_m3_1 $channel(kick) [expr {$::mim_y0 + ($mim_l + 0.4) / 2.0}] w $mim_w l $mim_l
    via via3 $channel(kick) 46.6
    vwire metal4 $channel(kick) 46.6 [expr {$::mim_y0 + 1.0}]
    set plate [expr {$channel(kick) - ($mim_w + 1.86) / 2.0}]
    rect metal3 $plate [expr {$::vss_high - 0.3}] [expr {$plate + 1.2}] [expr {$::mim_y0 + 0.4}]
    via via2 [expr {$plate + 0.6}] $::vss_high
    via via1 [expr {$plate + 0.6}] $::vss_high 0.3
    return [expr {$x + 21.2}]
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

proc core {} {
    global slice_pitch slice_x0 channel_x line_y bus_n1 pins
    set pins {}
    drc off
    snap internal
    box 0 0 0 0
    load frisk_core -silent

    # slices, each fed from the one before
    set back [expr {$slice_x0 - $slice_pitch}]
    set wrap_inp [expr {$back + [dict get $channel_x outp]}]
    set wrap_inn [expr {$back + [dict get $channel_x outn]}]
    lassign [slice 0 $wrap_inp $wrap_inn sense_p sense_n sense_ct] outp outn
    lassign [slice 1 $outp $outn r1p r1n ct1] outp outn
    via via2 [expr {$slice_x0 + [dict get $channel_x outp]}] [dict get $bus_n1 inp]
    via via2 [expr {$slice_x0 + [dict get $channel_x outn]}] [dict get $bus_n1 inn]
    lassign [slice 2 $outp $outn r2p r2n ct2] outp outn
    via via2 [expr {$slice_x0 + $slice_pitch + [dict get $channel_x outp]}] [dict get $bus_n1 inp]
    via via2 [expr {$slice_x0 + $slice_pitch + [dict get $channel_x outn]}] [dict get $bus_n1 inn]
    load_legs 1
    load_legs 2
    set right [kick]

    # ring closes under the core, crossed
    foreach {x line bus} [list $wrap_inp wrap_inp inp $wrap_inn wrap_inn inn] {
        vwire metal3 $x [dict get $line_y $line] [dict get $bus_n1 $bus]
        via via2 $x [dict get $bus_n1 $bus]
        via via3 $x [dict get $line_y $line]
    }
    foreach {x line} [list $outn wrap_inp $outp wrap_inn] {
        vwire metal3 $x [dict get $line_y $line] 4.0
        via via3 $x [dict get $line_y $line]
    }
    foreach {net y} $line_y {
        hwire metal4 $y [expr {$wrap_inp - 1.0}] $right 0.6
    }

    # rails, taps and well
    tap_strip p 0 $right $::vss_low
    tap_strip p 0 $right $::vss_mid
    tap_strip n 0 $right $::vdd_rail
    tap_strip p 0 $right $::vss_high
    rect nwell -0.5 [lindex $::nwell_span 0] [expr {$right + 0.5}] [lindex $::nwell_span 1]
    foreach x [list 0.4 [expr {$right - 0.4}]] {
        vss_strap $x $::vss_low $::vss_mid
        vss_strap $x $::vss_mid $::vss_high
    }

    # labels
    pin vdd metal1 0.6 $::vdd_rail
    pin vss metal1 0.6 $::vss_low
    pin nbias metal4 [expr {$right - 1.0}] [dict get $line_y nbias]
    pin vcm metal4 [expr {$right - 1.0}] [dict get $line_y vcm]
    set ports {vdd vss nbias vcm ready en_n sense_p sense_n sense_ct r1p r1n r2p r2n}
    foreach name [concat $ports [dict keys [dict remove $pins {*}$ports]]] {
        lassign [dict get $pins $name] layer x y
        box [f [expr {$x - 0.15}]] [f [expr {$y - 0.15}]] [f [expr {$x + 0.15}]] [f [expr {$y + 0.15}]]
        label $name FreeSans 0.3 0 0 0 c $layer
        if {$name in $ports} {
            port make
        }
    }

    file mkdir build/layout
    gds write build/layout/frisk_core.gds
}

# Magic ends a failed script with status 0, so the error is caught here.
if {[catch core message]} {
    puts stderr "frisk_core.tcl: $message"
    exit 1
}
quit -noprompt
