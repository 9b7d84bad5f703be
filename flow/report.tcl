# Slack and routing figures of the finished sequencer

set results $::env(FLOW_RESULTS)

# read the routed design with both corners and its extracted parasitics
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner {slow fast} {
    read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]

# report each corner, then the worst
set setup_worst 1e9
set hold_worst 1e9
foreach corner {slow fast} {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    puts "corner $corner: setup slack [format %.3f $setup] ns, hold slack [format %.3f $hold] ns"
    set setup_worst [expr {min($setup_worst, $setup)}]
    set hold_worst [expr {min($hold_worst, $hold)}]
}
puts "setup_slack_ns = [format %.4f $setup_worst]"
puts "hold_slack_ns = [format %.4f $hold_worst]"
