ramp: 256-step full-scale ramp in steady conversion, one conversion a step, analog macro
.include $ROOT/build/seq/iwf_seq.spice
.include $ROOT/benches/include/iwf_adc.inc
.include $ROOT/build/stim/ramp.inc
.include $ROOT/benches/include/adc_rig.inc

.tran 0.5n {tstop}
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
