pd_stop: power-down current of the analog macro, entered with clk high and clk stopped high there
.include $ROOT/build/seq/iwf_seq.spice
.include $ROOT/benches/include/iwf_adc.inc
.include $ROOT/build/stim/pd_stop.inc

vvbuf vbuf 0 {vdd}
xbufclk clk_src 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_1

vvddaa vddaa 0 {vdd}
xbufpda pd_src_a 0 0 vbuf vbuf pda sky130_fd_sc_hd__buf_1
rsrcpa srcp inpa 1k
rsrcna srcn inna 1k
xa vddaa 0 inpa inna clk pda d2a d1a d0a iwf_adc
xload2a d2a 0 0 vbuf vbuf load2a sky130_fd_sc_hd__buf_1
xload1a d1a 0 0 vbuf vbuf load1a sky130_fd_sc_hd__buf_1
xload0a d0a 0 0 vbuf vbuf load0a sky130_fd_sc_hd__buf_1

.tran 0.5n {tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save pda vvddaa#branch
+ xa.th1 xa.th2 xa.th3 xa.th4 xa.th5 xa.th6 xa.th7
+ xa.thb1 xa.thb2 xa.thb3 xa.thb4 xa.thb5 xa.thb6 xa.thb7 d2a d1a d0a
run
wrdata wave.txt pda vvddaa#branch
+ xa.th1 xa.th2 xa.th3 xa.th4 xa.th5 xa.th6 xa.th7
+ xa.thb1 xa.thb2 xa.thb3 xa.thb4 xa.thb5 xa.thb6 xa.thb7 d2a d1a d0a
.endc
.end
