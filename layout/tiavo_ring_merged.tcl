# ==============================================================================
# tiavo_ring_merged.tcl : flat merged extraction with capacitance
# ==============================================================================
# Run after tiavo_ring.tcl, from build/layout. The flat copy takes the top cell's
# name for the netlist, so the hierarchical cell is renamed first (in memory only).

load tiavo_ring
cellname rename tiavo_ring tiavo_ring_hier
select top cell
flatten tiavo_ring
load tiavo_ring
select top cell
extract all
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -o tiavo_ring_merged.spice tiavo_ring
quit -noprompt
