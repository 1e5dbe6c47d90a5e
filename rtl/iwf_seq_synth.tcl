yosys -import

set liberty $::env(HD_LIB)

read_slang rtl/iwf_seq.sv --top iwf_seq
hierarchy -check -top iwf_seq
synth -top iwf_seq -flatten

# flops, then logic, then constants
# the kit's falling-edge flop has an active-low clear, so the pd inverter is made
# generic first and shared by abc, rather than one inverter per flop from dfflibmap
dfflegalize -cell {$_DFF_NN0_} 01
opt_merge
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge

# every cell must come from the library
select -assert-none {t:$_*}
select -assert-none {t:$*}

stat -liberty $liberty
file mkdir build/seq
write_verilog -noattr -noexpr build/seq/iwf_seq.v
