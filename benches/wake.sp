wake: power-down release to ready, input at the centre of code 7
.include $ROOT/benches/include/iwf_top.inc
.include $ROOT/build/stim/wake.inc
.include $ROOT/benches/include/rig.inc

.tran 0.5n {tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save pd clk srcp srcn code2 code1 code0 ready
run
wrdata wave.txt pd clk srcp srcn code2 code1 code0 ready
.endc
.end
