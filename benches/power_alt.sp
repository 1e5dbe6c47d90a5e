power_alt: the input alternating between +3.5 and -3.5 LSB, whole IP with its analog blocks on their own supply nets
.include $ROOT/benches/include/iwf_top.inc
.include $ROOT/build/blocks/iwf_top_blocks.spice
.include $ROOT/build/stim/power_alt.inc
.include $ROOT/benches/include/blocks_rig.inc

* a largest step of 2 ns between the clock edges gave the same codes as 0.5 ns
.tran 0.5n {tstop} 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save clk srcp srcn code2 code1 code0 ready vvdda#branch vvccd#branch
+ vladder#branch vbank#branch vlatches#branch vclock#branch
run
wrdata wave.txt clk srcp srcn code2 code1 code0 ready vvdda#branch vvccd#branch
+ vladder#branch vbank#branch vlatches#branch vclock#branch
.endc
.end
