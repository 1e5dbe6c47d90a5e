# one corner a session, because a session with several corners mixes up their leakage
set corner $::env(REPORT_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set path $::env(REPORTS_DIR)/iwf_seq_$corner.rpt
set report [open $path w]
puts $report "corner $corner"
puts $report [format "worst setup slack %.4f ns" [worst_slack -max]]
puts $report [format "worst hold slack %.4f ns" [worst_slack -min]]
close $report
report_power -digits 4 >> $path
