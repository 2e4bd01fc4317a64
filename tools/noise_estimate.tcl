#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# noise_estimate.tcl    ring jitter estimated from stage noise
# ------------------------------------------------------------------------------

# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so the ring's jitter is estimated from the rms output noise of
# the sense stage fixture (.noise, linearised at its bias point) and the
# slope of the ring's differential at its zero crossings. The six crossings
# of a period are taken as uncorrelated.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Measured fractional sensitivity of the ring at tt, from the sign-off run.
set sensitivity 0.29

set discard    1.5e-6
set cycles     12
set resolution 50e-12
set crossings  6
set offset     1e6
set gate       1e-3

proc fail {message} {
    puts "Error: noise: $message"
    puts stderr "Error: noise: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set dir $env(SIGNOFF_DIR)

# ------------------------------------------------------------------------------
# Stage figures from the deck
# ------------------------------------------------------------------------------

if {[catch {open [file join $dir run.log]} handle]} {
    fail "run.log: $handle"
}
set log [read $handle]
close $handle

# Every share must be a positive number: ngspice gives no error for a
# vector name it doesn't know.
set stage {}
foreach name {noise_uv noise_pair_uv noise_sensor_uv noise_poly_nv stage_gain} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> word]} {
        fail "run.log has no figure $name"
    }
    if {[catch {measure::Number $word $name} value] || $value <= 0.0} {
        fail "run.log: $name is \"$word\", expected a positive number"
    }
    dict set stage $name $value
}
set v_rms [expr {[dict get $stage noise_uv] * 1e-6}]

# ------------------------------------------------------------------------------
# Ring frequency and crossing slope
# ------------------------------------------------------------------------------

if {[catch {measure::read_wave [file join $dir ring.txt]} wave]} {
    fail $wave
}
set time [dict get $wave time]
set diff [lindex [dict get $wave values] 0]

if {[catch {measure::period $time $diff -discard $discard -cycles $cycles \
        -resolution $resolution} period]} {
    fail "ring.txt: $period"
}
set f0 [dict get $period frequency]
set T  [dict get $period period]

# chord of the two samples around every zero crossing after the discard
set slopes {}
set last_t ""
foreach t $time v $diff {
    if {$last_t ne "" && $t >= $discard && (($last_v < 0.0) != ($v < 0.0)) && $t > $last_t} {
        lappend slopes [expr {abs($v - $last_v) / ($t - $last_t)}]
    }
    set last_t $t
    set last_v $v
}
if {[llength $slopes] < 2 * $cycles} {
    fail "ring.txt: [llength $slopes] zero crossings after [format %.3g $discard] s"
}
set slope [measure::Mean $slopes]

# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

set sigma_t     [expr {$v_rms / $slope}]
set sigma_T     [expr {sqrt($crossings) * $sigma_t}]
set kappa       [expr {$sigma_T / sqrt($T)}]
set phase_noise [expr {10.0 * log10($f0 ** 3 * $sigma_T ** 2 / $offset ** 2)}]
set resolution_r [expr {$kappa / ($sensitivity * sqrt($gate))}]

puts [format "f0_mhz = %.5f" [expr {$f0 / 1e6}]]
puts [format "slope_v_per_ns = %.5g" [expr {$slope * 1e-9}]]
puts [format "slope_spread_pct = %.3g" [expr {100.0 * ([tcl::mathfunc::max {*}$slopes]
    - [tcl::mathfunc::min {*}$slopes]) / $slope}]]
puts [format "sigma_t_fs = %.5g" [expr {$sigma_t * 1e15}]]
puts [format "sigma_period_fs = %.5g" [expr {$sigma_T * 1e15}]]
puts [format "kappa_sqrt_s = %.5g" $kappa]
puts [format "phase_noise_1mhz_dbc_hz = %.2f" $phase_noise]
puts [format "resolution_ppm = %.4g" [expr {$resolution_r * 1e6}]]
