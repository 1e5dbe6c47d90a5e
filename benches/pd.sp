pd: power-down current of the analog macro, entered with clk high (a) and with clk low (b)
.include $ROOT/benches/include/iwf_top.inc
.include $ROOT/build/stim/pd.inc

vvbuf vbuf 0 {vdd}
vvccd vccd 0 {vdd}
xbufclk clk_src 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_1

* copy a
vvddaa vddaa 0 {vdd}
xbufpda pd_src_a 0 0 vbuf vbuf pda sky130_fd_sc_hd__buf_1
rsrcpa srcp inpa 1k
rsrcna srcn inna 1k
xa vddaa 0 vccd 0 inpa inna clk pda code2a code1a code0a readya iwf_top
xload2a code2a 0 0 vbuf vbuf load2a sky130_fd_sc_hd__buf_1
xload1a code1a 0 0 vbuf vbuf load1a sky130_fd_sc_hd__buf_1
xload0a code0a 0 0 vbuf vbuf load0a sky130_fd_sc_hd__buf_1
xloadra readya 0 0 vbuf vbuf loadra sky130_fd_sc_hd__buf_1

* copy b
vvddab vddab 0 {vdd}
xbufpdb pd_src_b 0 0 vbuf vbuf pdb sky130_fd_sc_hd__buf_1
rsrcpb srcp inpb 1k
rsrcnb srcn innb 1k
xb vddab 0 vccd 0 inpb innb clk pdb code2b code1b code0b readyb iwf_top
xload2b code2b 0 0 vbuf vbuf load2b sky130_fd_sc_hd__buf_1
xload1b code1b 0 0 vbuf vbuf load1b sky130_fd_sc_hd__buf_1
xload0b code0b 0 0 vbuf vbuf load0b sky130_fd_sc_hd__buf_1
xloadrb readyb 0 0 vbuf vbuf loadrb sky130_fd_sc_hd__buf_1

.tran 0.5n {tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save clk pda pdb vvddaa#branch vvddab#branch
+ xa.xadc.th1 xa.xadc.th2 xa.xadc.th3 xa.xadc.th4 xa.xadc.th5 xa.xadc.th6 xa.xadc.th7
+ xa.xadc.thb1 xa.xadc.thb2 xa.xadc.thb3 xa.xadc.thb4 xa.xadc.thb5 xa.xadc.thb6 xa.xadc.thb7
+ xa.d2 xa.d1 xa.d0
+ xb.xadc.th1 xb.xadc.th2 xb.xadc.th3 xb.xadc.th4 xb.xadc.th5 xb.xadc.th6 xb.xadc.th7
+ xb.xadc.thb1 xb.xadc.thb2 xb.xadc.thb3 xb.xadc.thb4 xb.xadc.thb5 xb.xadc.thb6 xb.xadc.thb7
+ xb.d2 xb.d1 xb.d0
run
wrdata wave.txt clk pda pdb vvddaa#branch vvddab#branch
+ xa.xadc.th1 xa.xadc.th2 xa.xadc.th3 xa.xadc.th4 xa.xadc.th5 xa.xadc.th6 xa.xadc.th7
+ xa.xadc.thb1 xa.xadc.thb2 xa.xadc.thb3 xa.xadc.thb4 xa.xadc.thb5 xa.xadc.thb6 xa.xadc.thb7
+ xa.d2 xa.d1 xa.d0
+ xb.xadc.th1 xb.xadc.th2 xb.xadc.th3 xb.xadc.th4 xb.xadc.th5 xb.xadc.th6 xb.xadc.th7
+ xb.xadc.thb1 xb.xadc.thb2 xb.xadc.thb3 xb.xadc.thb4 xb.xadc.thb5 xb.xadc.thb6 xb.xadc.thb7
+ xb.d2 xb.d1 xb.d0
.endc
.end
