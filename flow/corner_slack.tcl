# Corner slack report

# Write the worst setup and hold slack of each corner, with the SPEF of the final report
set stream [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
  foreach path_delay {max min} {
    puts $stream [format "%s %s %.4f" $corner $path_delay [sta::worst_slack -corner $corner -$path_delay]]
  }
}
close $stream

# List unconstrained endpoints, missing port delays and loops
check_setup -verbose > [file join $::env(REPORTS_DIR) 6_check_setup.rpt]
