# ---------------------------------------------------------------------------
# corner_slack.tcl : worst setup and hold slack at each corner
# ---------------------------------------------------------------------------
# The stock report merges the corners, so each corner is searched alone. Max
# paths include recovery and min paths removal, which only makes them stricter.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst ""
    foreach path [find_timing_paths -scenes $corner -path_delay $delay -group_path_count 10 -sort_by_slack] {
      set slack [get_property $path slack]
      if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {$worst eq ""} { set worst "none" }
    puts $report "$corner $check $worst"
  }
}
close $report
