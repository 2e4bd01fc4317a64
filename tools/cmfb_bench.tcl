#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cmfb_bench.tcl    common-mode loop gain of every ring stage
# ------------------------------------------------------------------------------

# The loop of stage k is opened at its CMFB input: the input device's gate
# is moved off the centre tap to a new net ctb<k>, tied to the tap by 1 GH
# (closed at DC, open in AC) and driven through 1 F from a unit AC source.
# Elements are sized by the parameters brk0..brk2, so one opened copy of the
# core serves every stage and the closed loops keep their plain wire (1 pH)
# and no source (1e-30 F). The core is the one signoff gives, extracted or
# schematic, and its opened copy is read first, so the later copies are
# ignored.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts "Error: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)

# centre taps in stage order, as labelled in the layout
set taps {0 sense_ct 1 ct1 2 ct2}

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
    lappend opened "lbrk$k $tap ctb$k {brk$k ? 1e9 : 1e-12}"
    lappend opened "cbrk$k ctb$k inj$k {brk$k ? 1 : 1e-30}"
    lappend opened "vinj$k inj$k [lindex $ports 1] dc 0 ac 1"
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
            lappend control "let imbalance = abs(v(sense_p) - v(sense_n)) + abs(v(xdut.r1p) - v(xdut.r1n)) + abs(v(xdut.r2p) - v(xdut.r2n))"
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

# ------------------------------------------------------------------------------
# Seed operating point
# ------------------------------------------------------------------------------

# The whole block's operating point has a second solution with the bias's
# ready latch low and the kick on. With the extracted core, whose fingers are
# merged into multiplied devices, Newton finds neither at ss_cold and the
# transient operating point lands off balance. The bias alone converges, the
# block with the schematic core then converges from the bias's voltages, and
# its node voltages seed every case. A node of
# a schematic subcircuit, xcore.xs0.tail, is xcore.xs0_tail in the extracted
# core, and seeds for nets that the given core lacks are left out.
proc run_ngspice {deck log notes} {
    if {[catch {exec ngspice -b $deck > $log 2> $notes} message]} {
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

# the bias alone first, whose voltages seed the block's run
set deck [open [file join $dir bias_op.sp] w]
puts $deck "frisk-ring bias operating point"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $env(SIGNOFF_NETLIST)"
puts $deck "vdd vdd 0 {vdd}"
puts $deck "ven en 0 {vdd}"
puts $deck "xbias vdd 0 en nbias vcm ready frisk_bias"
puts $deck ".control"
puts $deck "op"
puts $deck "print all"
puts $deck ".endc"
puts $deck ".end"
close $deck
set text [run_ngspice [file join $dir bias_op.sp] [file join $dir bias_op.log] [file join $dir bias_op.stderr]]
set bias_seeds {}
foreach line [split $text \n] {
    if {[regexp {^\s*(?:v\()?(xbias\.\w+|nbias|vcm|ready)\)?\s*=\s*(\S+)\s*$} $line -> node value]
            && [string is double -strict $value]} {
        lappend bias_seeds "v(xdut.$node)=$value"
    }
}
if {[llength $bias_seeds] < 10} {
    fail "the bias operating point gave [llength $bias_seeds] node voltages; see [file join $dir bias_op.log]"
}

set deck [open [file join $dir seed_op.sp] w]
puts $deck "frisk-ring operating point with the schematic core"
puts $deck ".include $env(SIGNOFF_HEADER)"
foreach cell {frisk_core frisk_stage frisk_load frisk_cmfb} {
    puts $deck ".include [file join $root cells $cell.spice]"
}
puts $deck ".include $env(SIGNOFF_NETLIST)"
puts $deck ".include [file join $root benches frisk_tb.spice]"
puts $deck ".include [file join $root benches code_dc.spice]"
puts $deck ".param rs=2500 code=32"
puts $deck ".option rshunt=1e12"
puts $deck ".nodeset v(sense_p)=0.88 v(sense_n)=0.88 v(xdut.r1p)=0.88 v(xdut.r1n)=0.88 v(xdut.r2p)=0.88 v(xdut.r2n)=0.88"
puts $deck ".nodeset [join $bias_seeds]"
puts $deck "vens ens 0 {vdd}"
puts $deck "vref refs 0 0"
puts $deck "vstrain strain 0 0"
puts $deck ".control"
puts $deck "op"
puts $deck "print all"
puts $deck ".endc"
puts $deck ".end"
close $deck
set text [run_ngspice [file join $dir seed_op.sp] [file join $dir seed_op.log] [file join $dir seed_op.stderr]]

# A block that does not converge here (a broken loop, say) is seeded by the
# bias alone, and its cases are judged as they come out.
if {[regexp -line {Transient op|stepping failed} $text]} {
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
    } elseif {![regexp {^xdut\.(nbias|vcm|ready|xbias\.\w+)$} $node]} {
        continue
    }
    lappend seeds "v($node)=$value"
}
if {$text ne "" && [llength $seeds] < 20} {
    fail "the seed operating point gave [llength $seeds] node voltages; see [file join $dir seed_op.log]"
}
set seeds [concat $bias_seeds [lsearch -all -inline -not -regexp $seeds {xbias|nbias|vcm|ready}]]

set deck [open [file join $dir cmfb.sp] w]
puts $deck "frisk-ring common-mode loop gain of each stage"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include [file join $dir open_core.spice]"
puts $deck ".include $env(SIGNOFF_NETLIST)"
puts $deck ".include [file join $root benches frisk_tb.spice]"
puts $deck ".include [file join $root benches code_dc.spice]"
puts $deck ".param rs=2500 code=32 brk0=0 brk1=0 brk2=0"
# The switched-out trim plates have no DC path, so without a shunt on every
# node the operating point fails and falls back to a transient one.
puts $deck ".option rshunt=1e12"
# the loops are judged at the ring's balanced point, which the operating
# point can miss without a guess
puts $deck ".nodeset v(sense_p)=0.88 v(sense_n)=0.88 v(xdut.r1p)=0.88 v(xdut.r1n)=0.88 v(xdut.r2p)=0.88 v(xdut.r2n)=0.88"
puts $deck ".nodeset [join $seeds]"
puts $deck "vens ens 0 {vdd}"
puts $deck "vref refs 0 0"
puts $deck "vstrain strain 0 0"
puts $deck ".control"
puts $deck [join $control \n]
puts $deck ".endc"
puts $deck ".end"
close $deck

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# stderr goes to a file of its own, so that its notes never land inside a
# printed number
set log [file join $dir cmfb.log]
set text [run_ngspice [file join $dir cmfb.sp] $log [file join $dir cmfb.stderr]]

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
