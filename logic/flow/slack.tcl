# Routed slack after the final SPEF is read (POST_FINAL_REPORT_TCL): worst over both corners,
# the paths of each corner, and the constraint check
set rpt $::env(REPORTS_DIR)
report_worst_slack -max -digits 4 > $rpt/amalf_setup.txt
report_worst_slack -min -digits 4 > $rpt/amalf_hold.txt
foreach c $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $c -format full_clock_expanded -digits 4 \
    > $rpt/amalf_paths_$c.txt
}
check_setup -verbose > $rpt/amalf_check_setup.txt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $rpt/amalf_electrical.txt
