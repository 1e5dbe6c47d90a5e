wake: power-down release to ready at both clock phases, input at the centre of code 7
.include $ROOT/benches/include/iwf_top.inc
.include $ROOT/build/stim/wake.inc

vvbuf vbuf 0 {vdd}
vvccd vccd 0 {vdd}
vvdda vdda 0 {vdd}
xbufclk clk_src 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_1
rsrcp srcp inp 1k
rsrcn srcn inn 1k

* copy a, released 1 ns before a falling clk edge
xbufpda pd_src_a 0 0 vbuf vbuf pda sky130_fd_sc_hd__buf_1
xa vdda 0 vccd 0 inp inn clk pda code2a code1a code0a readya iwf_top
xload2a code2a 0 0 vbuf vbuf load2a sky130_fd_sc_hd__buf_1
xload1a code1a 0 0 vbuf vbuf load1a sky130_fd_sc_hd__buf_1
xload0a code0a 0 0 vbuf vbuf load0a sky130_fd_sc_hd__buf_1
xloadra readya 0 0 vbuf vbuf loadra sky130_fd_sc_hd__buf_1

* copy b, released 1 ns after a falling clk edge
xbufpdb pd_src_b 0 0 vbuf vbuf pdb sky130_fd_sc_hd__buf_1
xb vdda 0 vccd 0 inpb innb clk pdb code2b code1b code0b readyb iwf_top
rsrcpb srcp inpb 1k
rsrcnb srcn innb 1k
xload2b code2b 0 0 vbuf vbuf load2b sky130_fd_sc_hd__buf_1
xload1b code1b 0 0 vbuf vbuf load1b sky130_fd_sc_hd__buf_1
xload0b code0b 0 0 vbuf vbuf load0b sky130_fd_sc_hd__buf_1
xloadrb readyb 0 0 vbuf vbuf loadrb sky130_fd_sc_hd__buf_1

* a largest step of 2 ns between the clock edges gave the same codes as 0.5 ns
.tran 0.5n {tstop} 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save clk srcp srcn pda code2a code1a code0a readya pdb code2b code1b code0b readyb xa.xadc.t13 xa.xadc.t19
run
wrdata wave.txt clk srcp srcn pda code2a code1a code0a readya pdb code2b code1b code0b readyb xa.xadc.t13 xa.xadc.t19
.endc
.end
