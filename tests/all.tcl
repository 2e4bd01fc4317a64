# ----------------------------------------------------------------------
# all.tcl    Runs every test file and totals the results
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]

set passed  0
set failed  0
set skipped 0

# Each file runs in its own tclsh, and its tcltest totals line is summed.
# A file that stops before printing that line counts as one failure.
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    catch {exec [info nameofexecutable] $path {*}$argv 2>@1} output
    puts $output
    set totals {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
    if {[regexp $totals $output -> total file_passed file_skipped file_failed]} {
        incr passed  $file_passed
        incr skipped $file_skipped
        incr failed  $file_failed
    } else {
        puts "[file tail $path]: no tcltest totals, counted as failed"
        incr failed
    }
}

set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]
