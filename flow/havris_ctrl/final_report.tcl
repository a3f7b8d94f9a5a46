# ----------------------------------------------------------------------------
# final_report.tcl   Worst setup and hold slack of each corner
# ----------------------------------------------------------------------------

# The stock metrics give one slack over all corners. A bare stage format keeps
# these names free of the step's prefix.
utl::push_metrics_stage "{}"
foreach corner {slow fast} {
    utl::metric_float "ctrl__slack_setup_$corner" [sta::worst_slack -max -corner $corner]
    utl::metric_float "ctrl__slack_hold_$corner"  [sta::worst_slack -min -corner $corner]
}
utl::pop_metrics_stage
