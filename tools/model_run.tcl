# ------------------------------------------------------------------------------
# model_run.tcl    the model's testbench in Icarus
# ------------------------------------------------------------------------------

# Compiles the model, the calibration logic and their testbench with the
# params.svh, points.txt and calibrated.txt of folder, runs it there and
# returns its log. Any failure is raised as an error.
proc model_run {root folder vdd temp} {
    set sources [list [file join $root model frisk_ring_model.sv] \
        [file join $root rtl frisk_cal.sv] [file join $root benches frisk_ring_model_tb.sv]]
    foreach path $sources {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }
    if {[catch {exec iverilog -g2012 -I $folder -I [file join $root model] \
            -DVDD=$vdd -DTEMP=$temp -o [file join $folder model.vvp] {*}$sources 2>@1} message]} {
        error "iverilog: $message"
    }
    if {[catch {exec sh -c "cd [list $folder] && vvp -n model.vvp > model.log 2>&1"} message]} {
        error "vvp: $message; see [file join $folder model.log]"
    }
    set handle [open [file join $folder model.log]]
    set log [read $handle]
    close $handle
    return $log
}
