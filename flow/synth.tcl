yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# kit cells as black boxes, so clock_gate keeps its sg13g2_lgcp_1
read_liberty -lib $liberty
read_slang -D SYNTHESIS {*}[lsort [glob rtl/*.sv]]
hierarchy -check -top period_cap_ctrl

synth -top period_cap_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# constants from tie cells, and no wire joins two ports
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec build/gates/period_cap_ctrl.v
