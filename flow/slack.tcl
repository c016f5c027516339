# ---------------------------------------------------------------------------
# slack.tcl   worst slack at the slow and fast corners
# ---------------------------------------------------------------------------

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results  results/ihp-sg13g2/el_search/base

# corners, routed design and its extracted wires
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set setup 1e9
set hold 1e9
foreach corner {slow fast} {
    set setup [expr {min($setup, [sta::worst_slack -corner $corner -max])}]
    set hold  [expr {min($hold,  [sta::worst_slack -corner $corner -min])}]
}
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
puts "antenna_violations = [check_antennas]"
