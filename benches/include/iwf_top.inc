.include $ROOT/benches/include/iwf_adc.inc
.include $ROOT/build/seq/iwf_seq.spice
.include $ROOT/spice/iwf_top.spice
