iwf_ladder wake-up after power-down release
.include $ROOT/build/seq/iwf_seq.spice

* supplies, split to measure the string alone
vladder vdda 0 {vdd}
vdriver vddd 0 {vdd}
vground vssa 0 0

* clk and pd from kit buffers, with pd released 1 ns before a falling clk edge
vclk clk_in vssa pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
vpd pd_in vssa pwl(0 {vdd} 299n {vdd} 299.2n 0)
xbufclk clk_in vssa vssa vddd vddd clk sky130_fd_sc_hd__buf_1
xbufpd pd_in vssa vssa vddd vddd pd sky130_fd_sc_hd__buf_1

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

* taps 200 ns after en and at the end of the run
meas tran check13 find v(t13) at=$&t_check
meas tran check14 find v(t14) at=$&t_check
meas tran check15 find v(t15) at=$&t_check
meas tran check16 find v(t16) at=$&t_check
meas tran check17 find v(t17) at=$&t_check
meas tran check18 find v(t18) at=$&t_check
meas tran check19 find v(t19) at=$&t_check
meas tran final13 find v(t13) at=1.75u
meas tran final14 find v(t14) at=1.75u
meas tran final15 find v(t15) at=1.75u
meas tran final16 find v(t16) at=1.75u
meas tran final17 find v(t17) at=1.75u
meas tran final18 find v(t18) at=1.75u
meas tran final19 find v(t19) at=1.75u

* comparators 5 to 7 use pairs 1 to 3 swapped, and comparator 4 has t16 on both sides
let cm1 = abs((check13 + check19) / 2 - half)
let diff1 = abs((check13 - check19) - (final13 - final19))
let cm2 = abs((check14 + check18) / 2 - half)
let diff2 = abs((check14 - check18) - (final14 - final18))
let cm3 = abs((check15 + check17) / 2 - half)
let diff3 = abs((check15 - check17) - (final15 - final17))
let cm4 = abs(check16 - half)
let cm_worst = cm1
let diff_worst = diff1
if cm2 gt cm_worst
  let cm_worst = cm2
end
if diff2 gt diff_worst
  let diff_worst = diff2
end
if cm3 gt cm_worst
  let cm_worst = cm3
end
if diff3 gt diff_worst
  let diff_worst = diff3
end
if cm4 gt cm_worst
  let cm_worst = cm4
end

meas tran string_avg avg i(vladder) from=1.7u to=1.75u

let cm_error_mv = cm_worst * 1000
let diff_error_lsb = diff_worst / lsb
let string_ua = -string_avg * 1e6
print cm_error_mv
print diff_error_lsb
print string_ua
.endc
.end
