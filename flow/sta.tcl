# openroad -exit flow/sta.tcl, with RESULTS_DIR, SDC_FILE, SLOW_LIB_FILES and FAST_LIB_FILES set

define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  puts "corner $corner"
  foreach check {max min} {
    puts [format "worst slack %s %.4f" $check [sta::worst_slack -$check -corner $corner]]
  }
}
