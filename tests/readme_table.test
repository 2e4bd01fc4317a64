# ----------------------------------------------------------------------
# readme_table.test    Tests for the README's results table
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set cases   [file join $here cases]
set project [file dirname $here]
set script  [file join $project tools readme_table.tcl]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] readme-table-test-[pid]]
file mkdir $scratch
configure {*}$argv

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc limits {min max} {
    return [dict create name row figure bench.figure min $min max $max unit "" stretch 0]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A folder holding the project's two configurations and a README and a
# datasheet with empty results, as the script reads them from its working
# folder
proc project_copy {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder signoff] [file join $folder doc]
    foreach file {frisk_ring.toml frisk_ring.limits.toml} {
        file copy [file join $::project signoff $file] [file join $folder signoff $file]
    }
    foreach path {README.md doc/datasheet.md} {
        set handle [open [file join $folder $path] w]
        puts $handle "# $path\n\n<!-- results -->\nnone yet\n<!-- end of results -->\n\nText after the table."
        close $handle
    }
    return $folder
}

# {status stdout stderr} of the script run in folder
proc run_table {folder args} {
    set here [pwd]
    cd $folder
    set status [catch {exec [info nameofexecutable] $::script {*}$args} output options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc write_values {folder text} {
    set path [file join $folder values.csv]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set header "row,where,value,unit,netlist\n"

# ----------------------------------------------------------------------
# Worst of a row
# ----------------------------------------------------------------------

test worst-1.1 {a minimum row takes the smallest, in both orders} -body {
    set values {0.30191 0.28218 0.29234}
    list [worst [limits 0.25 ""] $values] [worst [limits 0.25 ""] [lreverse $values]]
} -result {0.2822 0.2822}

test worst-1.2 {a maximum row takes the largest, in both orders} -body {
    set values {0.39312 0.66881 0.12004}
    list [worst [limits "" 2.0] $values] [worst [limits "" 2.0] [lreverse $values]]
} -result {0.6688 0.6688}

test worst-1.3 {a two-sided row nearest its upper limit} -body {
    set values {301.7 483.4 120.5}
    list [worst [limits 100 500] $values] [worst [limits 100 500] [lreverse $values]]
} -result {483.4 483.4}

test worst-1.4 {a two-sided row nearest its lower limit} -body {
    set values {445.0 300.2 130.0}
    list [worst [limits 100 500] $values] [worst [limits 100 500] [lreverse $values]]
} -result {130 130}

test worst-1.5 {values beyond the limit are the worst} -body {
    list [worst [limits 0.25 ""] {0.26 0.24}] [worst [limits "" 20.4] {20.64 20.14}] \
         [worst [limits 100 500] {90.0 505.0}] [worst [limits 100 500] {95.0 520.0}]
} -result {0.24 20.64 90 520}

test worst-1.6 {the nearer of two values, one twice as far from the limit} -body {
    list [worst [limits "" 2.0] {1.0 1.5}] [worst [limits 0.25 ""] {0.5 0.375}]
} -result {1.5 0.375}

test worst-1.7 {four significant digits} -body {
    list [worst [limits 20.6 ""] 20.94713] [worst [limits "" 1.0] 0.91203] [worst [limits 100 500] 339.0]
} -result {20.95 0.912 339}

test worst-1.8 {a value that is not a number leaves no value} -body {
    worst [limits 0.25 ""] {0.29 nan 0.3}
} -result {no value}

# ----------------------------------------------------------------------
# Whole table
# ----------------------------------------------------------------------

test table-1.1 {worst figures, limits and sources from the case values} -body {
    set folder [project_copy whole]
    lassign [run_table $folder [file join $::cases values.csv] "a test run" "extracted core"] status
    set readme [read_text [file join $folder README.md]]
    set lines [split $readme \n]
    list $status \
        [expr {[lsearch -exact $lines "| sensitivity | at least 0.25 | 0.2923 | 0.3019 | 0.2822 | extracted core |"] >= 0}] \
        [expr {[lsearch -exact $lines "| sensitivity_mismatch | at least 0.25 | 0.2895 | - | - | extracted core |"] >= 0}] \
        [expr {[lsearch -exact $lines "| startup | at most 2.0 us | 0.4774 | 0.6873 | 0.3375 | extracted core |"] >= 0}] \
        [expr {[lsearch -exact $lines "| trim_step_mismatch | at most 1.0 % | 0.912 | - | - | extracted core |"] >= 0}] \
        [expr {[lsearch -exact $lines "| beat_calibrated | at least 100, at most 500 kHz | 483.4 | 140.1 | 481.9 | model, with the logic |"] >= 0}] \
        [expr {[lsearch -exact $lines "| trim_bottom_ff_hot | at most 20.4 MHz | - | - | 20.14 | extracted core |"] >= 0}] \
        [expr {[lsearch -exact $lines "| stage_gain | at least 2 | 2.871 | 2.638 | 3.198 | schematic |"] >= 0}] \
        [expr {[lsearch -exact $lines "| nonlinearity | at most 0.5 % | no value | no value | no value | no value, see the pending list |"] >= 0}] \
        [string match "*from a test run. A dash*" $readme] \
        [string match "*<!-- end of results -->\n\nText after the table.\n" $readme] \
        [expr {[read_text [file join $folder doc datasheet.md]] eq [string map {README.md doc/datasheet.md} $readme]}]
} -result {0 1 1 1 1 1 1 1 1 1 1 1}

test table-1.2 {without a netlist name the source is signoff's} -body {
    set folder [project_copy signoff_names]
    lassign [run_table $folder [file join $::cases values.csv] "a test run"] status
    set lines [split [read_text [file join $folder README.md]] \n]
    list $status [expr {[lsearch -exact $lines "| sensitivity | at least 0.25 | 0.2923 | 0.3019 | 0.2822 | schematic |"] >= 0}]
} -result {0 1}

# ----------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------

# each fault must fail and leave both documents as they were
proc refused {name text} {
    set folder [project_copy $name]
    set readme [read_text [file join $folder README.md]]
    set datasheet [read_text [file join $folder doc datasheet.md]]
    if {$text eq "missing"} {
        set path [file join $folder values.csv]
    } else {
        set path [write_values $folder $text]
    }
    lassign [run_table $folder $path "a test run"] status output
    return [list [expr {$status != 0}] \
        [expr {[read_text [file join $folder README.md]] eq $readme
               && [read_text [file join $folder doc datasheet.md]] eq $datasheet}] \
        $output]
}

test fault-1.1 {missing values} -body {
    lrange [refused missing missing] 0 1
} -result {1 1}

test fault-1.2 {empty file} -body {
    refused empty ""
} -result {1 1 {*values.csv: not a values table of signoff}} -match glob

test fault-1.3 {header only} -body {
    refused header_only $header
} -result {1 1 {*values.csv: no values}} -match glob

test fault-1.4 {letter inside a value} -body {
    refused garbled "${header}sensitivity,tt,0.29234,,schematic\nsensitivity,ss_cold,0.30x91,,schematic\n"
} -result {1 1 {*values.csv:3: can't read "sensitivity,ss_cold,0.30x91,,schematic"}} -match glob

test fault-1.5 {line cut short} -body {
    refused cut "${header}sensitivity,tt,0.29234,,schematic\nsensitivity,ss_cold,0.3\n"
} -result {1 1 {*values.csv:3: can't read "sensitivity,ss_cold,0.3"}} -match glob

test fault-1.6 {empty value} -body {
    refused blank "${header}sensitivity,tt,,,schematic\n"
} -result {1 1 {*values.csv:2: can't read*}} -match glob

test fault-1.7 {another table's columns} -body {
    refused columns "name,corner,value\nsensitivity,tt,0.29\n"
} -result {1 1 {*values.csv: not a values table of signoff}} -match glob

cleanupTests
file delete -force $scratch
