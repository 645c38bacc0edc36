# ==============================================================================
# report.tcl  --  figures of the routed logic from the flow's final database
# ==============================================================================
# openroad -no_init -exit flow/report.tcl, with RESULTS (the flow's results
# folder), SDC_FILE, REPORTS and DESIGN_NAME in the environment. Prints
# name = value lines; every figure missing here fails the bench.

set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set libs [dict create \
    slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib \
    typ  $lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib]

# ------------------------------------------------------------------------------
# Design, constraints and parasitics
# ------------------------------------------------------------------------------
define_corners {*}[dict keys $libs]
dict for {corner lib} $libs {
    read_liberty -corner $corner $lib
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# The flow's OpenRCX extraction at nominal RC serves every corner
read_spef $::env(RESULTS)/6_final.spef

# ------------------------------------------------------------------------------
# Timing at the flow's corners
# ------------------------------------------------------------------------------
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    set setup [sta::worst_slack_scene $scene max]
    set hold  [sta::worst_slack_scene $scene min]
    puts [format "setup_slack_%s_ns = %.4f" $corner [expr {$setup * 1e9}]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [expr {$hold * 1e9}]]
    report_checks -path_delay max -scenes $corner -format full_clock_expanded \
        -fields {slew capacitance fanout} -digits 3 > $::env(REPORTS)/flow_setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -format full_clock_expanded \
        -fields {slew capacitance fanout} -digits 3 > $::env(REPORTS)/flow_hold_$corner.rpt
}
check_setup -verbose > $::env(REPORTS)/flow_check_setup.rpt

# ------------------------------------------------------------------------------
# Cells and area
# ------------------------------------------------------------------------------
# Fill cells are physical only and not counted
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [string match "sg13g2_fill_*" [$master getName]]} {
        continue
    }
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $cell_area]
puts [format "die_area_um2 = %.1f" $die_area]

# ------------------------------------------------------------------------------
# Antennas left after routing
# ------------------------------------------------------------------------------
puts "antenna_violations = [check_antennas -report_file $::env(REPORTS)/flow_antennas.log]"

# ------------------------------------------------------------------------------
# Power at typ, 50 MHz
# ------------------------------------------------------------------------------
# Vectorless: every net but the clock's toggles in a tenth of REF cycles.
# The clock tree and the registers' clock pins, which switch every cycle
# whatever the data, are reported apart.
set_power_activity -global -activity 0.1
report_power -scene typ > $::env(REPORTS)/flow_power_typ.rpt
set power [sta::design_power [sta::find_scene typ]]
set groups {total sequential combinational clock}
foreach group $groups {
    lassign [lrange $power [expr {4 * [lsearch $groups $group]}] end] internal switching leakage sum
    set name [expr {$group eq "total" ? "power_mw" : "power_${group}_mw"}]
    puts [format "%s = %.4f" $name [expr {$sum * 1e3}]]
    if {$group eq "total"} {
        puts [format "power_leakage_mw = %.5f" [expr {$leakage * 1e3}]]
    }
}
