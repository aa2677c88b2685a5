yosys -import

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]

read_liberty -lib $liberty
read_slang rtl/sequencer.sv
synth -top sequencer -flatten

# flops, then logic
# Scan and delay cells are kept out because the whole-circuit transient pays for every device.
dfflibmap -liberty $liberty -dont_use *sdf*
opt -purge
abc -liberty $liberty -dont_use *sdf* -dont_use *dly*
opt_clean -purge

check -assert
tee -o $build/sequencer.stat stat -liberty $liberty
write_verilog -noattr $build/sequencer.v
write_json $build/sequencer.json
