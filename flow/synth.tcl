# SAR logic synthesis for power estimates

yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output $::env(OPHEL_NETLIST)

read_slang $root/rtl/ophel_clock_gate.sv $root/rtl/ophel_dual_edge.sv $root/rtl/ophel_sar.sv --top ophel_sar
synth -top ophel_sar -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
