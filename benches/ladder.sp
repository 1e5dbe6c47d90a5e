iwf_ladder wake-up after power-down release, loaded by the comparator bank
.include $ROOT/build/seq/iwf_seq.spice
.include $ROOT/spice/iwf_bank.spice
.include $ROOT/spice/iwf_adc.spice
.include $ROOT/benches/include/front.inc

* supplies, the string's apart
vvddl vddl 0 {vdd}
vvdda vdda 0 {vdd}
vvbuf vbuf 0 {vdd}

* clk and pd from kit buffers, with pd released 1 ns before a falling clk edge
vclk clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
vpd pd_src 0 pwl(0 {vdd} 299n {vdd} 299.2n 0)
xbufclk clk_src 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_1
xbufpd pd_src 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_1

* input at the centre of code 7 through 1 kOhm, where comparator 7 kicks back hardest
vsrcp srcp 0 {vdd/2 + 3.5*vdd/32}
vsrcn srcn 0 {vdd/2 - 3.5*vdd/32}
rsrcp srcp inp 1k
rsrcn srcn inn 1k

.control
set num_threads=1
save v(en) v(clkc) v(vdda) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) i(vvddl)
tran 0.5n 1.8u

let supply = v(vdda)[length(v(vdda)) - 1]
let half = supply / 2
let lsb = supply / 16
meas tran t_en when v(en)=$&half rise=1

* taps are read just before the last decision within 200 ns of en, because each decision
* kicks them and they recover over the clock period
let t_from = t_en + 150n
meas tran t_decision when v(clkc)=$&half rise=1 from=$&t_from
let t_check = t_decision - 0.1n
let t_final = t_check + 1200n

* taps at that decision, and 24 clock periods later at the same phase
meas tran check13 find v(t13) at=$&t_check
meas tran check14 find v(t14) at=$&t_check
meas tran check15 find v(t15) at=$&t_check
meas tran check16 find v(t16) at=$&t_check
meas tran check17 find v(t17) at=$&t_check
meas tran check18 find v(t18) at=$&t_check
meas tran check19 find v(t19) at=$&t_check
meas tran final13 find v(t13) at=$&t_final
meas tran final14 find v(t14) at=$&t_final
meas tran final15 find v(t15) at=$&t_final
meas tran final16 find v(t16) at=$&t_final
meas tran final17 find v(t17) at=$&t_final
meas tran final18 find v(t18) at=$&t_final
meas tran final19 find v(t19) at=$&t_final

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

meas tran string_avg avg i(vvddl) from=1.7u to=1.75u

let cm_error_mv = cm_worst * 1000
let diff_error_lsb = diff_worst / lsb
let string_ua = -string_avg * 1e6
print cm_error_mv
print diff_error_lsb
print string_ua
.endc
.end
