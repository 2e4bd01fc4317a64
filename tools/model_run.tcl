# ------------------------------------------------------------------------------
# model_run.tcl    the model's testbench in Icarus
# ------------------------------------------------------------------------------

# Compiles the model, the calibration logic and their testbench with the
# params.svh and calibrated.txt of folder, runs the testbench there once for
# each list of plusargs in runs (a replay or a points file), then once for
# the calibrations, and returns the logs. Any failure is raised as an error.
proc model_run {root folder vdd temp runs} {
    set sources [list [file join $root model frisk_ring_model.sv] \
        [file join $root rtl frisk_cal.sv] [file join $root benches frisk_ring_model_tb.sv]]
    foreach path $sources {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }
    if {[catch {exec iverilog -g2012 -I $folder -I [file join $root model] -I [file join $root benches] \
            -DVDD=$vdd -DTEMP=$temp -o [file join $folder model.vvp] {*}$sources 2>@1} message]} {
        error "iverilog: $message"
    }
    lappend runs {}
    set log ""
    foreach arguments $runs {
        if {[catch {exec sh -c "cd [list $folder] && vvp -n model.vvp $arguments > model.log 2>&1"} message]} {
            error "vvp: $message; see [file join $folder model.log]"
        }
        set handle [open [file join $folder model.log]]
        append log [read $handle]
        close $handle
    }
    return $log
}
