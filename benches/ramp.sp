ramp: 256-step full-scale ramp in steady conversion, one conversion a step, analog macro
.include $ROOT/build/seq/iwf_seq.spice
.include $ROOT/benches/include/iwf_adc.inc
.include $ROOT/build/stim/ramp.inc
.include $ROOT/benches/include/adc_rig.inc

* a largest step of 2 ns between the clock edges gave the same codes as 0.5 ns
.tran 0.5n {tstop} 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save clk srcp srcn d2 d1 d0 xdut.en
run
wrdata wave.txt clk srcp srcn d2 d1 d0 xdut.en
.endc
.end
