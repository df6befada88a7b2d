# ==========================================================================
# synth.tcl  Yosys synthesis of the sequencer to sg13g2_stdcell
# ==========================================================================

yosys -import

set liberty  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build    $::env(BUILD)

# read
read_liberty -lib $liberty
read_slang rtl/seq.sv --top seq

# map
synth -top seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants to tie cells, since the netlist has no supply nets
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert

# write
tee -o $build/seq_stat.txt stat -liberty $liberty
write_verilog -noattr $build/seq.v
write_json $build/seq.json
