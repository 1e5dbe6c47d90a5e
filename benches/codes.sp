codes: code-centre staircase up and down, whole IP
.include $ROOT/benches/include/iwf_top.inc
.include $ROOT/build/stim/codes.inc
.include $ROOT/benches/include/rig.inc

.tran 0.5n {tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save clk srcp srcn code2 code1 code0 ready
run
wrdata wave.txt clk srcp srcn code2 code1 code0 ready
.endc
.end
