# worst setup and hold slack at each corner, on the extracted wires
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set out [open $rpt w]
puts $out "time_unit [sta::unit_scale_abbreviation time]s"
foreach corner $::env(CORNERS) {
  puts $out [format "corner %s setup_slack %.4f hold_slack %.4f" $corner \
    [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
}
close $out
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -scenes $corner -format full_clock_expanded >> $rpt
  }
}
