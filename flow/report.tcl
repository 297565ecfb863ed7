# laoris_cal: the routed block's timing at one Liberty corner (flow/run.sh runs it once for slow, once
# for fast: one corner a session, so no latency or load of one corner mixes into the other's).
# Reads the flow's final database and the SPEF that the flow extracted from it (OpenRCX with the
# platform's rules), the committed SDC with the tree built, and a 5 % derate early and late.
# Environment: LAORIS_CORNER, LAORIS_LIB, LAORIS_ODB, LAORIS_SPEF, LAORIS_SDC, LAORIS_OUT (a folder).
set corner $::env(LAORIS_CORNER)
set out $::env(LAORIS_OUT)

read_liberty $::env(LAORIS_LIB)
read_db $::env(LAORIS_ODB)
# Once before the SDC, so that the mean clock arrival it measures sees the extracted tree.
read_spef $::env(LAORIS_SPEF)
set ::clock_tree_built 1
source $::env(LAORIS_SDC)
# Again after it: a load set after a SPEF is read is timed wrongly until the SPEF is read again.
read_spef $::env(LAORIS_SPEF)
set_propagated_clock [all_clocks]
# The check's own derate, whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 5 -fields {slew capacitance fanout} \
  -digits 4 > $out/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew capacitance fanout} \
  -digits 4 > $out/hold_$corner.rpt
check_setup -verbose > $out/check_setup_$corner.rpt

set f [open $out/slack_$corner.txt w]
puts $f "corner = $corner"
puts $f "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts $f "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
close $f
