# OpenROAD: egret_block from netlist to routed DEF on the egret row.
# Inputs from the environment (egret/signoff/block.py sets them):
#   EGRET_TLEF hd tech LEF, EGRET_LEF our library LEF (with SITE egret_site),
#   EGRET_LIB Liberty, EGRET_NET netlist, EGRET_OUT output folder,
#   EGRET_TAP tap master, EGRET_TAP_DIST tapcell -distance (um, derived in block.py),
#   EGRET_FILLS filler masters ("" = none), EGRET_SDC constraints, EGRET_KIT the kit
#   ($PDK_ROOT/sky130A: rc.tcl's rules are relative to it).
set out $::env(EGRET_OUT)
set_thread_count 2
read_lef $::env(EGRET_TLEF)
read_lef $::env(EGRET_LEF)
read_liberty $::env(EGRET_LIB)
read_verilog $::env(EGRET_NET)
link_design egret_block
read_sdc $::env(EGRET_SDC)

initialize_floorplan -site egret_site -utilization 45 -aspect_ratio 1 -core_space 2.38
# Tracks as hd: li1 on the pin grid (x 0.23+0.46k, y 0.17+0.34k), met1.. as the kit.
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
place_pins -hor_layers met3 -ver_layers met2

# The tap is the endcap too: without one a short row whose checkerboard offset lies
# beyond its end gets no tap at all (seen at 8 rows of 18.9 um), and neighbouring
# rows do not extend the latch-up reach.
tapcell -distance $::env(EGRET_TAP_DIST) -tapcell_master $::env(EGRET_TAP) \
    -endcap_master $::env(EGRET_TAP)

proc connect {} {
    add_global_connection -net VPWR -inst_pattern .* -pin_pattern ^VPWR$ -power
    add_global_connection -net VPWR -inst_pattern .* -pin_pattern ^VPB$
    add_global_connection -net VGND -inst_pattern .* -pin_pattern ^VGND$ -ground
    add_global_connection -net VGND -inst_pattern .* -pin_pattern ^VNB$
    global_connect
}
connect
set_voltage_domain -name CORE -power VPWR -ground VGND
# met1 rails on every row edge; met4 straps tie the rows' rails into one net each.
# -pins: the met4 straps become the block's VPWR/VGND ports, labelled in the merged
# GDS, so extraction names the rails as the netlist does.
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 9.2 -offset 2.3
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

global_placement -skip_initial_place -density 0.6
detailed_placement
if {$::env(EGRET_FILLS) ne ""} {
    filler_placement $::env(EGRET_FILLS)
}
check_placement -verbose
connect

set_routing_layers -signal met1-met3
global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 0
set n [detailed_route_num_drvs]
puts "egret: route violations $n"

write_def $out/egret_block.def
write_verilog -include_pwr_gnd $out/egret_block.pwr.v
# The routed netlist for OpenSTA (sta.tcl), its nets named as in the SPEF.
write_verilog $out/egret_block.route.v

source [file join [file dirname [info script]] rc.tcl]
extract_corners $::env(EGRET_KIT) $out $rcx
