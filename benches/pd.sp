pd: power-down current of the analog macro, entered with clk high (a) and with clk low (b)
.include $ROOT/build/seq/iwf_seq.spice
.include $ROOT/benches/include/iwf_adc.inc
.include $ROOT/build/stim/pd.inc

vvbuf vbuf 0 {vdd}
xbufclk clk_src 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_1

* copy a
vvddaa vddaa 0 {vdd}
xbufpda pd_src_a 0 0 vbuf vbuf pda sky130_fd_sc_hd__buf_1
rsrcpa srcp inpa 1k
rsrcna srcn inna 1k
xa vddaa 0 inpa inna clk pda d2a d1a d0a iwf_adc
xload2a d2a 0 0 vbuf vbuf load2a sky130_fd_sc_hd__buf_1
xload1a d1a 0 0 vbuf vbuf load1a sky130_fd_sc_hd__buf_1
xload0a d0a 0 0 vbuf vbuf load0a sky130_fd_sc_hd__buf_1

* copy b
vvddab vddab 0 {vdd}
xbufpdb pd_src_b 0 0 vbuf vbuf pdb sky130_fd_sc_hd__buf_1
rsrcpb srcp inpb 1k
rsrcnb srcn innb 1k
xb vddab 0 inpb innb clk pdb d2b d1b d0b iwf_adc
xload2b d2b 0 0 vbuf vbuf load2b sky130_fd_sc_hd__buf_1
xload1b d1b 0 0 vbuf vbuf load1b sky130_fd_sc_hd__buf_1
xload0b d0b 0 0 vbuf vbuf load0b sky130_fd_sc_hd__buf_1

.tran 0.5n {tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save pda pdb vvddaa#branch vvddab#branch
+ xa.th1 xa.th2 xa.th3 xa.th4 xa.th5 xa.th6 xa.th7
+ xa.thb1 xa.thb2 xa.thb3 xa.thb4 xa.thb5 xa.thb6 xa.thb7 d2a d1a d0a
+ xb.th1 xb.th2 xb.th3 xb.th4 xb.th5 xb.th6 xb.th7
+ xb.thb1 xb.thb2 xb.thb3 xb.thb4 xb.thb5 xb.thb6 xb.thb7 d2b d1b d0b
run
wrdata wave.txt pda pdb vvddaa#branch vvddab#branch
+ xa.th1 xa.th2 xa.th3 xa.th4 xa.th5 xa.th6 xa.th7
+ xa.thb1 xa.thb2 xa.thb3 xa.thb4 xa.thb5 xa.thb6 xa.thb7 d2a d1a d0a
+ xb.th1 xb.th2 xb.th3 xb.th4 xb.th5 xb.th6 xb.th7
+ xb.thb1 xb.thb2 xb.thb3 xb.thb4 xb.thb5 xb.thb6 xb.thb7 d2b d1b d0b
.endc
.end
