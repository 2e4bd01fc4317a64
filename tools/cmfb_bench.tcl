#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cmfb_bench.tcl    common-mode loop gain and step of every ring stage
# ------------------------------------------------------------------------------

# The loop of stage k is opened at its CMFB input: the input device's gate
# is moved off the centre tap to a new net ctb<k>, tied to the tap by 1 GH
# (closed at DC, open in AC) and driven through 1 F from a unit AC source.
# Elements are sized by the parameters brk0..brk2, so one opened copy of the
# core serves every stage and the closed loops keep their plain wire (1 pH)
# and no source (1e-30 F). The core is the one signoff gives, extracted or
# schematic, and its opened copy is read first, so the later copies are
# ignored.
#
# With the argument step, each loop stays closed and a 50 mV step is placed in
# series with the input gate instead, one stage at a time, with the ring held
# at its balanced point.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts "Error: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set mode [expr {[llength $argv] ? [lindex $argv 0] : "loop"}]
if {$mode ni {loop step} || [llength $argv] > 1} {
    puts "Error: usage: cmfb_bench.tcl ?step?"
    exit 1
}

# centre taps in stage order, as labelled in the layout, and the outputs
set taps {0 sense_ct 1 ct1 2 ct2}
set outputs {{sense_p sense_n} {r1p r1n} {r2p r2n}}

proc fail {message} {
    puts "Error: cmfb: $message"
    puts stderr "Error: cmfb: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Opened core
# ------------------------------------------------------------------------------

# frisk_core from the netlist given, or else from its schematic, with
# continuation lines joined
proc core_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set first [lsearch -regexp $lines {^\.(subckt|SUBCKT)\s+frisk_core\s}]
    if {$first < 0} {
        return {}
    }
    set last [lsearch -start $first -regexp $lines {^\.(ends|ENDS)}]
    if {$last < 0} {
        fail "$path: frisk_core has no .ends"
    }
    return [lrange $lines $first $last]
}

set lines [core_lines $env(SIGNOFF_NETLIST)]
set source $env(SIGNOFF_NETLIST)
if {![llength $lines]} {
    set source [file join $root cells frisk_core.spice]
    set lines [core_lines $source]
}
if {![llength $lines]} {
    fail "no frisk_core in $env(SIGNOFF_NETLIST) nor in $source"
}
set ports [lrange [lindex $lines 0] 2 end]
foreach net [concat {*}$outputs] {
    if {$mode eq "step" && $net ni $ports} {
        fail "$source: frisk_core has no port $net"
    }
}

# The input gate is the third node of a frisk_cmfb instance, or the second
# node of a transistor (a drawn CMFB pair may be split into fingers).
set opened {}
set moved {}
foreach line [lrange $lines 0 end-1] {
    set words [regexp -all -inline {\S+} $line]
    if {[regexp {^[xX]} [lindex $words 0]]} {
        set cell [lsearch -inline -regexp [lrange $words 1 end] {^(frisk_cmfb|sky130_fd_pr__[np]fet_\w+)$}]
        set position [expr {$cell eq "frisk_cmfb" ? 3 : $cell ne "" ? 2 : -1}]
        if {$position > 0} {
            foreach {k tap} $taps {
                if {[lindex $words $position] eq $tap} {
                    lset words $position ctb$k
                    dict incr moved $k
                    set line [join $words]
                }
            }
        }
    }
    lappend opened $line
}
foreach {k tap} $taps {
    if {![dict exists $moved $k]} {
        fail "$source: no CMFB input gate on $tap"
    }
    if {$mode eq "step"} {
        lappend opened "vstep$k ctb$k $tap pwl(0 0 {step_at} 0 {step_at + 1n} {0.05 * step$k})"
        lappend opened "rhold$k [join [lindex $outputs $k]] 1"
    } else {
        lappend opened "lbrk$k $tap ctb$k {brk$k ? 1e9 : 1e-12}"
        lappend opened "cbrk$k ctb$k inj$k {brk$k ? 1 : 1e-30}"
        lappend opened "vinj$k inj$k [lindex $ports 1] dc 0 ac 1"
    }
}
lappend opened [lindex $lines end]

set file [open [file join $dir open_core.spice] w]
puts $file [join $opened \n]
close $file

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# a centre tap that is a port of the core is the testbench's net of that name
proc probe {tap ports} {
    return [expr {$tap in $ports ? "v($tap)" : "v(xdut.xcore.$tap)"}]
}

# one stage stepped in each transient
proc step_control {taps ports} {
    set saved [lmap {k tap} $taps {probe $tap $ports}]
    set rings {v(sense_p)-v(sense_n) v(xdut.r1p)-v(xdut.r1n) v(xdut.r2p)-v(xdut.r2n)}
    set control [list "save [join $saved] v(sense_p) v(sense_n) v(xdut.r1p) v(xdut.r1n) v(xdut.r2p) v(xdut.r2n)"]
    foreach {k tap} $taps {
        foreach {j -} $taps {
            lappend control "alterparam step$j=[expr {$j == $k}]"
        }
        lappend control "echo case stage$k" "reset" "tran 50p 350n"
        lappend control "wrdata [file join $::dir step$k.txt] [join $saved] [join $rings]"
    }
    return $control
}

set imbalance "let imbalance = abs(v(sense_p) - v(sense_n)) + abs(v(xdut.r1p) - v(xdut.r1n)) + abs(v(xdut.r2p) - v(xdut.r2n))"

if {$mode eq "step"} {
    set stem    cmfb_step
    set title   "frisk-ring common-mode step on each stage's CMFB input"
    set params  ".param rs=2500 code=32 release=0 step0=0 step1=0 step2=0 step_at=50n"
    set control [step_control $taps $ports]
} else {
    set stem    cmfb
    set title   "frisk-ring common-mode loop gain of each stage"
    set params  ".param rs=2500 code=32 release=0 brk0=0 brk1=0 brk2=0"
    set control {}
    foreach {k tap} $taps {
        foreach code {0 63} {
            foreach r {2250 2750} {
                set others [lmap {j -} $taps {expr {$j == $k ? "brk$j=1" : "brk$j=0"}}]
                foreach setting [list {*}$others code=$code rs=$r] {
                    lappend control "alterparam $setting"
                }
                lappend control "echo case stage${k}_code${code}_r$r"
                lappend control "reset" "op"
                lappend control $imbalance
                lappend control {echo "imbalance = $&imbalance"}
                lappend control "ac dec 20 1k 1g"
                lappend control "let lg = -[probe $tap $ports]/v(xdut.xcore.ctb$k)"
                lappend control "let lgm = mag(lg)" "let lgp = cph(lg)*180/pi"
                # a loop that never crosses unity gain, or feeds back positively
                # at DC, has no margin at all
                lappend control "let lg0 = real(lg\[0\])"
                lappend control "let crosses = (lgm\[0\] gt 1) * (vecmin(lgm) lt 1)"
                lappend control "let fu = 0" "let phase_margin_deg = 0"
                lappend control "if crosses"
                lappend control "meas ac fu when lgm=1 fall=1"
                lappend control "meas ac pu find lgp at=fu"
                lappend control "let phase_margin_deg = 180 + pu"
                lappend control "end"
                lappend control "if lg0 lt 0" "let phase_margin_deg = 0" "end"
                lappend control "let dc_gain = lg0" "let ugf = fu"
                lappend control "print phase_margin_deg dc_gain ugf"
            }
        }
    }
}

proc write_deck {stem title params control {extra {}}} {
    global env dir root
    set deck [open [file join $dir $stem.sp] w]
    puts $deck $title
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include [file join $dir open_core.spice]"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include [file join $root benches frisk_tb.spice]"
    puts $deck ".include [file join $root benches code_dc.spice]"
    puts $deck $params
    # The switched-out trim plates have no DC path, so without a shunt on every
    # node the operating point fails and falls back to a transient one.
    puts $deck ".option rshunt=1e12"
    foreach line $extra {
        puts $deck $line
    }
    puts $deck "vens ens 0 {vdd}"
    puts $deck "vref refs 0 0"
    puts $deck "vstrain strain 0 0"
    puts $deck ".control"
    puts $deck [join $control \n]
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

# ------------------------------------------------------------------------------
# Step figures
# ------------------------------------------------------------------------------

# Each tap is judged against its own level over the last 100 ns, to a band of
# 1 % of the 50 mV step. A tap that overshoots crosses its final level once,
# so it rings when it crosses back by more than the band. The held ring must
# stay within 10 mV of its balanced point.
set step_at  50e-9
set step_v   0.05
set band     [expr {0.01 * $step_v}]
set ring_limit 0.01

proc mean_between {time values from to} {
    set sum 0.0
    set count 0
    foreach t $time v $values {
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {!$count} {
        fail "no time point between $from and $to"
    }
    return [expr {$sum / $count}]
}

proc tap_response {time values} {
    set end [lindex $time end]
    set before [mean_between $time $values [expr {$::step_at - 50e-9}] $::step_at]
    set final [mean_between $time $values [expr {$end - 100e-9}] $end]
    set change [expr {$final - $before}]
    if {abs($change) < 10 * $::band} {
        fail "the tap moved [format %.2f [expr {$change * 1e3}]] mV, too little to judge"
    }
    set sign [expr {$change > 0 ? 1.0 : -1.0}]

    # overshoot, last time outside the band, returns through the final level
    set peak 0.0
    set settled $::step_at
    set returns 0
    set side 0
    foreach t $time v $values {
        if {$t <= $::step_at} {
            continue
        }
        set beyond [expr {$sign * ($v - $final)}]
        set peak [expr {max($peak, $beyond)}]
        if {abs($v - $final) > $::band} {
            set settled $t
            set now [expr {$beyond > 0 ? 1 : -1}]
            if {$side != 0 && $now != $side} {
                incr returns
            }
            set side $now
        }
    }
    if {$settled >= $end - 100e-9} {
        fail "the tap is still outside its band in the last 100 ns"
    }
    return [dict create change $change overshoot [expr {100.0 * $peak / abs($change)}] \
        settling [expr {$settled - $::step_at}] returns $returns]
}

proc step_figures {} {
    source [file join $::root tools measure.tcl]
    set figures {}
    foreach {k tap} $::taps {
        set wave [measure::read_wave [file join $::dir step$k.txt]]
        set time [dict get $wave time]
        set values [dict get $wave values]
        if {[llength $values] != 6} {
            fail "step$k.txt holds [llength $values] signals instead of 6"
        }
        set imbalance 0.0
        foreach signal [lrange $values 3 5] {
            set imbalance [expr {$imbalance + abs([lindex $signal 0])}]
        }
        if {$imbalance > 1e-3} {
            fail "stage $k: the run starts [format %.2f [expr {$imbalance * 1e3}]] mV off the balanced point"
        }
        set ring 0.0
        foreach signal [lrange $values 3 5] {
            foreach v $signal {
                set ring [expr {max($ring, abs($v))}]
            }
        }
        if {$ring > $::ring_limit} {
            fail "stage $k: the ring left its balanced point by [format %.1f [expr {$ring * 1e3}]] mV"
        }
        set response [tap_response $time [lindex $values $k]]
        lappend figures [format "imbalance_mv_stage%d = %.4f" $k [expr {$imbalance * 1e3}]]
        lappend figures [format "tap_v_stage%d = %.4f" $k [lindex $values $k 0]]
        lappend figures [format "change_mv_stage%d = %.3f" $k [expr {[dict get $response change] * 1e3}]]
        lappend figures [format "overshoot_pct_stage%d = %.3f" $k [dict get $response overshoot]]
        lappend figures [format "settling_ns_stage%d = %.2f" $k [expr {[dict get $response settling] * 1e9}]]
        lappend figures [format "crossings_stage%d = %d" $k [dict get $response returns]]
        lappend figures [format "rings_stage%d = %d" $k [expr {[dict get $response returns] > 1}]]
        lappend figures [format "ring_mv_stage%d = %.4f" $k [expr {$ring * 1e3}]]
    }
    puts [join $figures \n]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# stderr goes to a file of its own, so that its notes never land inside a
# printed number
proc run_deck {stem} {
    global dir
    set log [file join $dir $stem.log]
    set notes [file join $dir $stem.stderr]
    if {[catch {exec ngspice -b [file join $dir $stem.sp] > $log 2> $notes} message]} {
        fail "ngspice failed: $message; see $log"
    }
    set text ""
    foreach path [list $log $notes] {
        set handle [open $path]
        append text [read $handle] \n
        close $handle
    }
    # ngspice's own notes on gmin stepping are no error
    set errors {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|^Undefined parameter|Unable to open|failed!}
    if {[regexp -line -- "^.*($errors).*\$" $text bad]} {
        fail "ngspice: $bad; see $log"
    }
    return $text
}

# the loops are judged at the ring's balanced point, which the operating
# point can miss without a guess
set guess ".nodeset v(sense_p)=0.88 v(sense_n)=0.88 v(xdut.r1p)=0.88 v(xdut.r1n)=0.88 v(xdut.r2p)=0.88 v(xdut.r2n)=0.88"

# The whole block's operating point has a second solution with the bias's
# ready latch low and the kick on. With the extracted core, whose fingers are
# merged into multiplied devices, Newton finds neither at ss_cold and the
# transient operating point lands off balance. The bias alone converges, the
# block with the schematic core then converges from the bias's voltages, and
# its node voltages seed every case. A node of a schematic subcircuit,
# xcore.xs0.tail, is xcore.xs0_tail in the extracted core, and seeds for nets
# that the given core lacks are left out.
proc op_deck {stem title body {options {}}} {
    global env dir
    set deck [open [file join $dir $stem.sp] w]
    puts $deck $title
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck [join $body \n]
    puts $deck ".control"
    foreach option $options {
        puts $deck "option $option"
    }
    puts $deck "op"
    puts $deck "print all"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    return [run_deck $stem]
}

# bias alone
set text [op_deck bias_op "frisk-ring bias operating point" [list \
    ".include $env(SIGNOFF_NETLIST)" \
    "vdd vdd 0 {vdd}" \
    "ven en 0 {vdd}" \
    "xbias vdd 0 en nbias vcm ready en_n frisk_bias"]]
set bias_seeds {}
foreach line [split $text \n] {
    if {[regexp {^\s*(?:v\()?(xbias\.\w+|nbias|vcm|ready|en_n)\)?\s*=\s*(\S+)\s*$} $line -> node value]
            && [string is double -strict $value]} {
        lappend bias_seeds "v(xdut.$node)=$value"
    }
}
if {[llength $bias_seeds] < 10} {
    fail "the bias operating point gave [llength $bias_seeds] node voltages; see [file join $dir bias_op.log]"
}

# whole block with the schematic core
set body [lmap cell {frisk_core frisk_stage frisk_load frisk_cmfb} {
    string cat ".include " [file join $root cells $cell.spice]
}]
lappend body \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $root benches frisk_tb.spice]" \
    ".include [file join $root benches code_dc.spice]" \
    ".param rs=2500 code=32 release=0" \
    ".option rshunt=1e12" \
    $guess \
    ".nodeset [join $bias_seeds]" \
    "vens ens 0 {vdd}" \
    "vref refs 0 0" \
    "vstrain strain 0 0"
set text [op_deck seed_op "frisk-ring operating point with the schematic core" $body]
set unconverged {Transient op|stepping failed}

# every net of a printed operating point but device internals
proc node_voltages {text} {
    set pairs {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:v\()?([^\s()=]+)\)?\s*=\s*(\S+)\s*$} $line -> node value]
                && [string is double -strict $value]
                && ![regexp {#branch$|^m\.} $node]} {
            lappend pairs $node $value
        }
    }
    return $pairs
}

# Stepped from room temperature
# At ff with high passives and -40 C, Newton fails from these seeds, while
# the same deck converges at 27 C. Every net of the 27 C solution then seeds
# the corner's own operating point, which converges from there.
set stepped 0
if {[regexp -line $unconverged $text]} {
    set warm [op_deck seed_warm "frisk-ring operating point with the schematic core at 27 C" \
        $body {temp=27}]
    if {![regexp -line $unconverged $warm]} {
        set warm_seeds [lmap {node value} [node_voltages $warm] {string cat "v($node)=" $value}]
        set text [op_deck seed_stepped "frisk-ring operating point with the schematic core, seeded at 27 C" \
            [concat $body [list ".nodeset [join $warm_seeds]"]]]
        set stepped 1
    }
}

# A block that does not converge here (a broken loop, say) is seeded by the
# bias alone, and its cases are judged as they come out.
if {[regexp -line $unconverged $text]} {
    puts stderr "cmfb: the seed operating point did not converge, so only the bias seeds the cases"
    set text ""
}

# nets of the given core, as the deck's hierarchy names them
set core_nets {}
foreach line [lrange $opened 1 end-1] {
    set words [regexp -all -inline {\S+} $line]
    if {[regexp {^[xX]} [lindex $words 0]]} {
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word] || [regexp {^sky130_|^frisk_} $word]} {
                break
            }
            if {$word ni $ports} {
                dict set core_nets "xdut.xcore.$word" 1
            }
        }
    }
}
set seeds {}
foreach line [split $text \n] {
    if {![regexp {^\s*(?:v\()?([\w.]+)\)?\s*=\s*(\S+)\s*$} $line -> node value]
            || ![string is double -strict $value]} {
        continue
    }
    if {[regexp {^xdut\.xcore\.(.*)$} $node -> inner]} {
        set node "xdut.xcore.[string map {. _} $inner]"
        if {![dict exists $core_nets $node]} {
            continue
        }
    } elseif {![regexp {^xdut\.(nbias|vcm|ready|en_n|xbias\.\w+)$} $node]} {
        continue
    }
    lappend seeds "v($node)=$value"
}
if {$text ne "" && [llength $seeds] < 20} {
    fail "the seed operating point gave [llength $seeds] node voltages; see [file join $dir seed_op.log]"
}
set seeds [concat $bias_seeds [lsearch -all -inline -not -regexp $seeds {xbias|nbias|vcm|ready|en_n}]]

# Seeds outside the core
# Where the operating point had to be stepped, the cases fail as well unless
# the trim, limiter and readout nets are seeded too. The trim decode nets
# follow each case's code bits, because the code 0 cases failed with these
# nets at the seed's code 32 levels just as with no seed on them.
if {$stepped && $text ne ""} {
    set known [lmap seed [concat $seeds [lrange $guess 1 end]] {lindex [split $seed =] 0}]
    foreach {node value} [node_voltages $text] {
        if {[string match xdut.xcore.* $node] || "v($node)" in $known} {
            continue
        }
        if {[regexp {^xdut\.on([0-5])$} $node -> bit]} {
            set value "{vdd*(1-b$bit)}"
        } elseif {[regexp {^(?:trim([0-5])|t([0-5])s)$} $node -> bit other]} {
            set value "{vdd*b$bit$other}"
        }
        lappend seeds "v($node)=$value"
    }
}

# The extracted core is not exactly symmetric, so a step on one tap also
# starts the ring, which then swamps the taps within 150 ns. Each stage's
# outputs are therefore held together through 1 Ohm, which carries no common-
# mode current, and the ring stays at its balanced point.
if {$mode eq "step"} {
    write_deck $stem $title $params $control [list $guess ".nodeset [join $seeds]"]
    run_deck $stem
    step_figures
    exit 0
}

write_deck $stem $title $params $control [list $guess ".nodeset [join $seeds]"]
set text [run_deck $stem]
set log [file join $dir $stem.log]

set label ""
set found {}
set labels {}
foreach line [split $text \n] {
    if {[regexp {^case (\S+)} $line -> label]} {
        lappend labels $label
        continue
    }
    if {$label ne "" && [regexp {^(phase_margin_deg|dc_gain|ugf|imbalance) = (\S+)$} $line -> name value]} {
        dict set found $label $name $value
    }
}
set expected [expr {[llength $taps] * 2}]
if {[llength $labels] != $expected} {
    fail "expected $expected cases, found [llength $labels]; see $log"
}
# A case whose operating point is missing or off the balanced one (more than
# 1 mV across the stages) has no loop to judge, so it reads no margin at all.
# That keeps a false operating point from ever giving a passing figure.
set balanced {}
foreach label $labels {
    set value [expr {[dict exists $found $label imbalance] ? [dict get $found $label imbalance] : ""}]
    set ok [expr {[string is double -strict $value] && $value <= 1e-3}]
    dict set balanced $label $ok
    foreach name {phase_margin_deg dc_gain ugf} {
        if {$ok && ![dict exists $found $label $name]} {
            fail "no $name for $label; see $log"
        }
    }
}

# figures only once every case is known
foreach label $labels {
    set ok [dict get $balanced $label]
    set margin [expr {$ok ? [dict get $found $label phase_margin_deg] : 0.0}]
    puts [format "phase_margin_deg = %.4f" $margin]
    puts [format "pm_%s = %.4f" $label $margin]
    puts [format "balanced_%s = %d" $label $ok]
    if {$ok} {
        puts [format "ugf_mhz_%s = %.4f" $label [expr {[dict get $found $label ugf] / 1e6}]]
        puts [format "dc_gain_%s = %.4f" $label [dict get $found $label dc_gain]]
    }
}
