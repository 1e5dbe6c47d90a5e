* supplies
vvdda vdda 0 {vdd}
vvbuf vbuf 0 {vdd}

* clk and pd through kit buffers from 200 ps source edges
xbufclk clk_src 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_1
xbufpd pd_src 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_1

* source impedance on each pin, 1 kOhm unless a sweep sets rsrc
.param rsrc=1k
rsrcp srcp inp {rsrc}
rsrcn srcn inn {rsrc}

xdut vdda 0 inp inn clk pd d2 d1 d0 iwf_adc

* decisions loaded by kit buffers in place of the sequencer's flops
xload2 d2 0 0 vbuf vbuf load2 sky130_fd_sc_hd__buf_1
xload1 d1 0 0 vbuf vbuf load1 sky130_fd_sc_hd__buf_1
xload0 d0 0 0 vbuf vbuf load0 sky130_fd_sc_hd__buf_1
