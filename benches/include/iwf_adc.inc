.include $ROOT/spice/iwf_bank.spice
.include $ROOT/spice/iwf_dec.spice
.include $ROOT/spice/iwf_adc.spice
