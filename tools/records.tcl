#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# records.tcl    summary of recorded runs from their logs
# ------------------------------------------------------------------------------

# Every log holds the command, its exit code, its CPU time and what signoff
# sim printed. A log without an exit line is a run that never finished.
set failed 0
foreach path $argv {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set command ""
    set code ""
    set cpu ""
    regexp -line {^command: (.*)$} $text -> command
    regexp -line {^exit: (\d+)$} $text -> code
    if {[regexp -line {^cpu_s: (\S+) user (\S+) system$} $text -> user system]} {
        set cpu [format %.0f [expr {$user + $system}]]
    }
    if {$code ne "0"} {
        incr failed
    }

    puts "$command"
    puts "    exit [expr {$code eq "" ? "missing" : $code}], cpu $cpu s, log $path"
    foreach line [split $text \n] {
        if {[regexp {^\S+ .*: (.*)$} $line -> words] && ![regexp {^(command|commit|exit|cpu_s|signoff|note|Not a sign-off)} $line]} {
            puts "    $words"
        }
    }
}
if {$failed} {
    puts "$failed of [llength $argv] runs failed"
    exit 1
}
