* iwf_top: the analog macro and its wake-up sequencer

.subckt iwf_top vdda vssa vccd vssd inp inn clk pd code2 code1 code0 ready
xadc vdda vssa inp inn clk pd d2 d1 d0 iwf_adc
xseq vccd vssd clk pd d2 d1 d0 code2 code1 code0 ready iwf_seq
.ends
