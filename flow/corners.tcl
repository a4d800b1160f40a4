# Worst setup and hold slack of the routed cal_ctrl at each corner, with its own parasitics

set results $::env(RESULTS_DIR)
set report $::env(REPORTS_DIR)/7_corner_slack.rpt

define_corners slow fast
foreach corner {slow fast} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $results/6_final.odb
foreach corner {slow fast} {
    read_spef -corner $corner $results/6_final.spef
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

set out [open $report w]
foreach corner {slow fast} {
    foreach {check min_max} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$min_max]
        puts $out [format "%s %s %.4f" $check $corner $slack]
    }
}
close $out
