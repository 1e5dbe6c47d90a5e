iwf_ladder wake-up after power-down release
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, split to measure the string alone
vladder vdda 0 {vdd}
vdriver vddd 0 {vdd}
vground vssa 0 0

* clk and pd from kit buffers; pd is released 1 ns before a falling clk edge
vclk clk_in vssa pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
vpd pd_in vssa pwl(0 {vdd} 274n {vdd} 274.2n 0)
xbufclk clk_in vssa vssa vddd vddd clk sky130_fd_sc_hd__buf_2
xbufpd pd_in vssa vssa vddd vddd pd sky130_fd_sc_hd__buf_2

xdriver vddd vssa clk pd clkc clkcb en iwf_clkdrv
xladder vdda vssa en t13 t14 t15 t16 t17 t18 t19 iwf_ladder

* comparator clock loads
xloadc clkc vssa sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
xloadcb clkcb vssa sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* seven comparator reference gates on every tap
xload13_1 vssa t13 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload13_2 vssa t13 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload13_3 vssa t13 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload13_4 vssa t13 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload13_5 vssa t13 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload13_6 vssa t13 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload13_7 vssa t13 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload14_1 vssa t14 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload14_2 vssa t14 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload14_3 vssa t14 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload14_4 vssa t14 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload14_5 vssa t14 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload14_6 vssa t14 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload14_7 vssa t14 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload15_1 vssa t15 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload15_2 vssa t15 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload15_3 vssa t15 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload15_4 vssa t15 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload15_5 vssa t15 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload15_6 vssa t15 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload15_7 vssa t15 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload16_1 vssa t16 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload16_2 vssa t16 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload16_3 vssa t16 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload16_4 vssa t16 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload16_5 vssa t16 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload16_6 vssa t16 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload16_7 vssa t16 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload17_1 vssa t17 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload17_2 vssa t17 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload17_3 vssa t17 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload17_4 vssa t17 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload17_5 vssa t17 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload17_6 vssa t17 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload17_7 vssa t17 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload18_1 vssa t18 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload18_2 vssa t18 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload18_3 vssa t18 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload18_4 vssa t18 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload18_5 vssa t18 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload18_6 vssa t18 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload18_7 vssa t18 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload19_1 vssa t19 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload19_2 vssa t19 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload19_3 vssa t19 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload19_4 vssa t19 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload19_5 vssa t19 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload19_6 vssa t19 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload19_7 vssa t19 vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(en) v(vdda) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) i(vladder)
tran 50p 1.8u

let supply = v(vdda)[length(v(vdda)) - 1]
let half = supply / 2
let lsb = supply / 16
meas tran t_en when v(en)=$&half rise=1
let t_check = t_en + 200n
let t_final = 1.75u

* tap pairs 1 to 4; pairs 5 to 7 are the same pairs swapped
let cm_worst = 0
let diff_worst = 0
foreach pair 13_19 14_18 15_17 16_16
  let low = 0
  let high = 0
  meas tran low_check find v(t{$pair}) at=$&t_check
  echo "$pair"
end
.endc
.end
