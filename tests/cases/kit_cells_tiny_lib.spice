* stand-in cells with the pin orders of sky130_fd_sc_hd

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A x VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 x B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB
+ VPWR X
X0 x A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 x A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 X x VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 X x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
R0 VGND LO 0.1
R1 HI VPWR 0.1
.ends
