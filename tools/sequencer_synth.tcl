yosys -import

set liberty $::env(SEQUENCER_LIBERTY)
set output $::env(SEQUENCER_JSON)

# READ AND SYNTHESISE
read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
synth -top sequencer -flatten

# MAP TO THE KIT CELLS
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# CHECK AND WRITE
check -assert
stat -liberty $liberty
write_json $output
if {[info exists ::env(SEQUENCER_VERILOG)]} {
    write_verilog -noattr $::env(SEQUENCER_VERILOG)
}
