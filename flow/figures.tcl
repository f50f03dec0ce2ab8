# ----------------------------------------------------------------------
# figures.tcl  slack at one corner, routing violations
# ----------------------------------------------------------------------
set corner  $::env(FIGURE_CORNER)
set results $::env(FIGURE_RESULTS)
set reports $::env(FIGURE_REPORTS)

# ---- design at one corner -----------------------------------------------
read_db $results/6_final.odb
foreach lib $::env(FIGURE_LIBS) {
    read_liberty $lib
}
set ::clock_tree_built 1
read_sdc $::env(FIGURE_SDC)
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- slack --------------------------------------------------------------
report_checks -path_delay min_max -format full_clock_expanded -digits 3 \
    -group_path_count 5 > $reports/sta_$corner.rpt
report_check_types -max_slew -max_capacitance -violators >> $reports/sta_$corner.rpt

foreach {figure sense} {setup -max hold -min} {
    set slack [worst_slack $sense]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "figures.tcl: no $figure slack at $corner ($slack)"
    }
    puts [format "%s_slack_%s_ns = %.4f" $figure $corner $slack]
}

# ---- routing violations -------------------------------------------------
# Detailed routing leaves its last violations as markers in the database.
if {$corner eq "slow"} {
    set block [ord::get_db_block]
    set drc ""
    foreach category [$block getMarkerCategories] {
        if {[$category getName] eq "DRC"} {
            set drc [$category getMarkerCount]
        }
    }
    if {$drc eq ""} {
        error "figures.tcl: no routing violation markers in 6_final.odb"
    }

    set unrouted 0
    foreach net [$block getNets] {
        if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
            continue
        }
        set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$terminals > 1 && [$net getWire] eq "NULL"} {
            incr unrouted
        }
    }
    puts "routing_drc = $drc"
    puts "unrouted_nets = $unrouted"
    puts "violations = [expr {$drc + $unrouted}]"
}
