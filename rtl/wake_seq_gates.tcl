yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist build/logic/wake_seq_gates.v

# kit cells as black boxes
read_liberty -lib $liberty

read_slang rtl/wake_seq.sv --top wake_seq
hierarchy -check -top wake_seq

synth -top wake_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants through tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# one net per bit so that no alias is written as an assign
splitnets
opt_clean -purge

# clock gate kept as drawn
select -assert-count 1 t:sg13g2_and2_1 n:clock_gate %i

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
