# aurim_cal final figures

proc say {name value} {
  puts "measure $name $value"
}

# Load one corner
foreach liberty $::env(MEASURE_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(MEASURE_ODB)
read_sdc $::env(MEASURE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(MEASURE_SPEF)
say corner $::env(MEASURE_CORNER)

# Timing
say setup_slack_s [sta::worst_slack_cmd max]
say hold_slack_s [sta::worst_slack_cmd min]
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded

# Electrical limits
# The violation counts crash in CheckFanouts unless report_check_types has run first in the session.
report_check_types -max_slew -max_capacitance -max_fanout -violators
say slew_violations [sta::max_slew_violation_count]
say cap_violations [sta::max_capacitance_violation_count]
say fanout_violations [sta::max_fanout_violation_count]

# Layout
if { $::env(MEASURE_LAYOUT) } {
  say antenna_violations [check_antennas]

  # count the cells by kind
  array set kinds {cells 0 fill 0 tap 0 decap 0}
  foreach instance [[ord::get_db_block] getInsts] {
    switch -glob -- [[$instance getMaster] getName] {
      *__fill_* { incr kinds(fill) }
      *__tap* { incr kinds(tap) }
      *__decap_* { incr kinds(decap) }
      default { incr kinds(cells) }
    }
  }
  foreach kind {cells fill tap decap} {
    say $kind $kinds($kind)
  }
}

say end 1
