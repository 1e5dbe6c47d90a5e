yosys -import

set liberty $::env(HD_LIB)

read_slang rtl/iwf_seq.sv --top iwf_seq
hierarchy -check -top iwf_seq
synth -top iwf_seq -flatten

# flops, then logic
# the kit's falling-edge flop has an active-low clear, so the pd inverter is made
# generic first and shared by abc, rather than one inverter per flop from dfflibmap
dfflegalize -cell {$_DFF_NN0_} 01
opt_merge
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
setundef -zero
splitnets -ports
opt_clean -purge

# every cell must come from the library
select -assert-none {t:$_*}
select -assert-none {t:$*}

stat -liberty $liberty

# the kit's cells as blackboxes in their SPICE pin order, with the supply pins on the rails;
# constants go straight to the rails, because conb_1 has no ngspice model
read_verilog -lib build/seq/kit_cells.v
add -inout vccd 1 iwf_seq
add -inout vssd 1 iwf_seq
tee -q -o build/seq/cells.txt select -list t:sky130_fd_sc_hd__*
yosys cd iwf_seq
foreach line [split [read [open build/seq/cells.txt]] "\n"] {
    set cell [string range $line [string length iwf_seq/] end]
    if {$cell eq ""} continue
    connect -port $cell VPWR vccd
    connect -port $cell VPB vccd
    connect -port $cell VGND vssd
    connect -port $cell VNB vssd
}
yosys cd ..

# written as a subcircuit, not as the top level; read_slang does not keep the
# header's port order, so scripts/kit_cells.py puts the ports in order by name
setattr -mod -unset top iwf_seq
write_spice -pos vccd -neg vssd build/seq/iwf_seq.cir
