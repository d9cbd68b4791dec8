# Synthesis of the sequencer to the kit's sg13g2 standard cells, for the transistor-level pdn bench.
# Run from the project root by the Makefile:  LIB=<liberty> OUT=<gate netlist> yosys -q -c flow/synth_seq.tcl
set lib $::env(LIB)
set out $::env(OUT)
# the clock gate instantiates the kit's NAND2 and latch clock gate: their Liberty cells are read as black boxes
yosys read_liberty -lib $lib
yosys read_slang -D SYNTHESIS rtl/pa_clkgate.sv rtl/pa_seq.sv
yosys hierarchy -check -top pa_seq
yosys synth -top pa_seq -flatten
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys opt_clean -purge
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys tee -o [file rootname $out].stat stat -liberty $lib
yosys write_verilog -noattr -noexpr $out
