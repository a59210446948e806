# ----------------------------------------------------------------------------
# corner_report.tcl  Worst paths per corner and constraints as timed
# ----------------------------------------------------------------------------

set report $::env(REPORTS_DIR)/6_corners.rpt
set constraints $::env(REPORTS_DIR)/6_timed.sdc

# ---- Worst setup and hold per corner -----------------------------------------

set handle [open $report w]
close $handle
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $report a]
        puts $handle "==== corner $corner $check"
        close $handle
        report_checks -corner $corner -path_delay $delay -group_path_count 1 \
            -format full_clock_expanded -digits 3 >> $report
    }
}

# ---- Constraints in force ----------------------------------------------------

write_sdc -digits 4 $constraints
