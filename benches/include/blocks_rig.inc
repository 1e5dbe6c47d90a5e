* supplies, measured apart; each block group's vdda through its own ammeter, oriented like vvdda
vvdda vdda 0 {vdd}
vladder vdda_ladder vdda 0
vbank vdda_bank vdda 0
vlatches vdda_latches vdda 0
vclock vdda_clock vdda 0
vvccd vccd 0 {vdd}
vvbuf vbuf 0 {vdd}

* clk and pd through kit buffers from 200 ps source edges
xbufclk clk_src 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_1
xbufpd pd_src 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_1

* 1 kOhm source impedance on each pin
rsrcp srcp inp 1k
rsrcn srcn inn 1k

xdut vdda vdda_ladder vdda_bank vdda_latches vdda_clock 0 vccd 0 inp inn clk pd code2 code1 code0 ready
+ iwf_top_blocks

* outputs loaded by kit buffers
xload2 code2 0 0 vbuf vbuf load2 sky130_fd_sc_hd__buf_1
xload1 code1 0 0 vbuf vbuf load1 sky130_fd_sc_hd__buf_1
xload0 code0 0 0 vbuf vbuf load0 sky130_fd_sc_hd__buf_1
xloadr ready 0 0 vbuf vbuf loadr sky130_fd_sc_hd__buf_1
