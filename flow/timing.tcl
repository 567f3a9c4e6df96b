# sar timing at one corner

# inputs
foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_ODB TIMING_SDC TIMING_SPEF} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "timing: $name is not set"
    exit 1
  }
}
foreach path [concat $::env(TIMING_LIBERTY) $::env(TIMING_ODB) $::env(TIMING_SDC) $::env(TIMING_SPEF)] {
  if { ![file readable $path] } {
    puts stderr "timing: $path cannot be read"
    exit 1
  }
}
puts "timing: corner $::env(TIMING_CORNER)"

# design
foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(TIMING_ODB)

# constraints
# The SDC is read before the SPEF because a load set after the SPEF is timed
# wrongly until the SPEF is read again.
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics
read_spef $::env(TIMING_SPEF)

# coverage
check_setup -verbose

# paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# results
set setup_slack [worst_slack -max]
set hold_slack [worst_slack -min]
puts "result setup_slack_ns $setup_slack"
puts "result hold_slack_ns $hold_slack"
