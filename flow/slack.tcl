# Both corners are loaded at once, so each figure is the worst over slow and fast
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SUBTANK_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# An unconstrained design reports an infinite slack, which must not pass as a figure
foreach {name check} {setup_slack_ns -max hold_slack_ns -min} {
  set slack [worst_slack $check]
  if {abs($slack) > 1e6} {
    error "no constrained path for $name"
  }
  puts [format "%s = %.3f" $name $slack]
}
