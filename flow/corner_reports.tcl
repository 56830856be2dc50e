# Reports at each corner

proc append_report { filename text } {
  set handle [open $filename a]
  puts $handle $text
  close $handle
}

proc report_header { filename title } {
  append_report $filename "\n=========================================================================="
  append_report $filename $title
  append_report $filename "--------------------------------------------------------------------------"
}

proc exact_pattern { name } {
  return [string map {[ \\[ ] \\] * \\* ? \\?} $name]
}

# Write the worst setup and hold slack of each corner
# The stock report gives only the worst over all corners.
set slack_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $slack_report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_header $slack_report "finish report_checks -path_delay $delay -scenes $corner -format slack_only"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $slack_report
  }
}

# Write the driver, load and delay calculation of each output port
set port_report $::env(REPORTS_DIR)/6_ports.rpt
close [open $port_report w]
set ports {}
foreach bterm [[ord::get_db_block] getBTerms] {
  if { [$bterm getIoType] eq "OUTPUT" } {
    lappend ports [list [$bterm getName] $bterm]
  }
}
foreach entry [lsort -dictionary -index 0 $ports] {
  lassign $entry port bterm
  set net [$bterm getNet]
  foreach iterm [$net getITerms] {
    if { ![$iterm isOutputSignal] } {
      continue
    }
    set instance [[$iterm getInst] getName]
    set pin $instance/[[$iterm getMTerm] getName]
    set cell [[[$iterm getInst] getMaster] getName]
    foreach corner $::env(CORNERS) {
      report_header $port_report "port $port driver $pin cell $cell corner $corner"
      report_net -scene $corner -digits 4 [$net getName] >> $port_report
      report_dcalc -to [get_pins [exact_pattern $pin]] -scene $corner -digits 4 >> $port_report
    }
  }
}

# Write the latest and earliest path of every port
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_header $port_report "ports report_checks -path_delay $delay -scenes $corner -format end"
    report_checks -from [all_inputs -no_clocks] -path_delay $delay -scenes $corner \
      -format end -group_path_count 1000 -digits 4 >> $port_report
    report_checks -to [all_outputs] -path_delay $delay -scenes $corner \
      -format end -group_path_count 1000 -digits 4 >> $port_report
  }
}
