# ------------------------------------------------------------------------------
# figures.tcl    violations and slack of the routed calibration logic
# ------------------------------------------------------------------------------

# Figures are printed as "figure NAME VALUE", for tools/flow.tcl to read.

foreach name {FLOW_RESULTS FRISK_SDC SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
set results $::env(FLOW_RESULTS)

# design and corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
set block [ord::get_db_block]

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

# Routing DRC and antennas are checked again on the final odb, which holds
# the fill and every late edit. The DRC report and its markers must agree,
# and antennas count violating nets.
drt::check_drc -output_file drc.rpt
set category [$block findMarkerCategory DRC]
set markers [expr {$category eq "NULL" ? 0 : [$category getMarkerCount]}]
set handle [open drc.rpt]
set listed [regexp -all -line {^violation type:} [read $handle]]
close $handle
if {$listed != $markers} {
    error "check_drc listed $listed violations against $markers markers"
}
set antennas [check_antennas -report_file antennas.rpt]
if {![string is integer -strict $antennas]} {
    error "check_antennas returned '$antennas'"
}
puts "figure drc $markers"
puts "figure antennas $antennas"

# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------

# cells and their area, fill and tap cells left out
set cells 0
set area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {__(fill|tapvpwrvgnd|decap)} [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
puts "figure cells $cells"
puts "figure cell_area_um2 [format %.1f [expr {double($area) / $micron / $micron}]]"
puts "figure die_area_um2 [format %.1f [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]"

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

# The SDC is read as after the tree, so the port delays count from the
# built tree, then the flow's SPEF is read at both corners.
set ::clock_tree_built 1
source $::env(FRISK_SDC)
foreach corner {slow fast} {
    if {![read_spef -corner $corner $results/6_final.spef]} {
        error "read_spef of 6_final.spef failed at $corner"
    }
}

foreach corner {slow fast} {
    foreach {check side} {setup -max hold -min} {
        set slack [sta::worst_slack -corner $corner $side]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "no constrained $check path at $corner (worst slack $slack)"
        }
        puts "figure ${check}_${corner}_ns [format %.4f $slack]"
    }
}

# beat's own paths, timed over the mixer's skew range
foreach corner {slow fast} {
    foreach {check side} {setup max hold min} {
        set paths [find_timing_paths -from [get_ports beat] -corner $corner -path_delay $side]
        if {[llength $paths] != 1} {
            error "no constrained $check path from beat at $corner"
        }
        set slack [get_property [lindex $paths 0] slack]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "no constrained $check path from beat at $corner (slack $slack)"
        }
        puts "figure beat_${check}_${corner}_ns [format %.4f $slack]"
    }
}
