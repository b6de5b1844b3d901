# OpenSTA: time the routed egret_block at one corner.  Inputs from the environment
# (egret/signoff/block.py sets them): EGRET_LIB the corner's merged Liberty, EGRET_NET
# the routed netlist, EGRET_SPEF its parasitics extracted at the corner's RC corner
# (rc.tcl), EGRET_SDC the constraints (egret_block.sdc).
read_liberty $::env(EGRET_LIB)
read_verilog $::env(EGRET_NET)
link_design egret_block
read_sdc $::env(EGRET_SDC)
read_spef $::env(EGRET_SPEF)

# spec.yaml derates (tests/test_01_spec.py compares): cell and net delays, data and
# clock, late paths (setup) 5% slower and early paths (hold) 5% faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

report_checks -path_delay max -fields {input_pin cap slew} -digits 4
report_checks -path_delay min -fields {input_pin cap slew} -digits 4
report_parasitic_annotation -report_unannotated
# Every net's wire capacitance from the SPEF (F): zero on every net means no parasitics.
foreach net [get_nets *] {
    puts "egret: wire [get_full_name $net] [$net wire_capacitance [sta::cmd_scene] max]"
}
puts "egret: setup slack [format %.4f [worst_slack -max]]"
puts "egret: hold slack [format %.4f [worst_slack -min]]"
