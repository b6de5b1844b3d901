# Yosys: egret_block onto the library's inv_1, mux2_1 and einvp_1.  Inputs from the environment:
#   EGRET_LIB (Liberty), EGRET_OUT (netlist path), EGRET_SRC (block dir).
yosys -import
set src $::env(EGRET_SRC)
read_liberty -lib $::env(EGRET_LIB)
read_verilog $src/egret_block.v
hierarchy -check -top egret_block
# No opt_expr/abc: they fold every double inversion (keep on wires does not stop
# them), and the block exists to be a structure of inverters.
yosys proc -noopt
# `oe ? v : 'z` becomes a tri-state buffer, $_TBUF_ after techmap.
tribuf
flatten
opt_clean
techmap
techmap -map $src/map_cells.v
# Hidden, bit-split internal nets vanish into the port names: no `assign` left for
# OpenROAD to read.
yosys rename -hide w:* i:* %d o:* %d
splitnets
opt_clean -purge
# Anything still a generic cell would be an unmapped gate: fail, never ship it.
select -assert-none t:\$*
stat -liberty $::env(EGRET_LIB)
write_verilog -noattr -noexpr -nohex -nodec $::env(EGRET_OUT)
