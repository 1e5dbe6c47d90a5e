# iwf_clkdrv: clock driver in the row-cell frame, the gates from left to right in the order of the
# signal: en inverter, the two request gates, the gate latch, the nand, the clkc driver, the delay and the pre-driver of clkcb, and the clkcb driver
# run from the project root: magic -dnull -noconsole -rcfile sky130A.magicrc layout/iwf_clkdrv.tcl

# device sizes in um, as in xschem/iwf_clkdrv.sch; pfets at 0.2 for leakage unless marked
set en_p_w 3.0     ;# M1
set en_n_w 1.5     ;# M2
set nor_p_w 1.5    ;# M3 to M5, three in series, and M9, M10
set nor_n_w 0.42   ;# M6 to M8, M12, M13
set lat_p_w 1.0    ;# M15, M16, M19, M20
set lat_n_w 0.42   ;# M17, M18, M21, M22
set nand_w 3.0     ;# M23 to M26
set clkc_p_w 18.0  ;# M27, four fingers
set clkc_n_w 5.0   ;# M28, two fingers
set nor2_p_w 2.0   ;# M31, M33, two in series
set nor2_n_w 1.0   ;# M32, M34
set dly_w 0.42     ;# M35 to M38
set dly_l 0.5      ;# M36, the delay
set dly_inv_n_w 1.0   ;# M39
set cap_w 1.25     ;# M40, square
set clkcb_p_w 9.0  ;# M29, four fingers, l 0.15
set clkcb_n_w 4.0  ;# M30, two fingers
set p_l 0.2
set n_l 0.15
set clkcb_p_l 0.15

set gds_out build/layout/iwf_clkdrv.gds

drc off
snap internal
cellname rename (UNNAMED) iwf_clkdrv
load iwf_clkdrv
source [file join [file dirname [info script]] iwf_draw.tcl]

# rows: the logic keeps its channels far apart for gate tracks between them; the nand and the
# drivers need the height for their widths. nfet channels hang from y_n, pfet channels rise from y_p
set y_n_logic 2.4
set y_p_logic 8.1
set y_n_drive 3.9
set y_p_drive 6.6
set y_p_clkc 6.35   ;# the far gate contacts of M27 clear the n-well tap
set y_vssa 0.3
set y_vdda 11.7

# gate tracks on metal2
set y_pd 3.26
set y_en 3.72
set y_s 4.18
set y_g 4.64
set y_clk 5.10
set y_r 5.56
set y_gb 6.02
set y_pre 5.56
set y_cbpre 6.02
set y_pre_nor 6.02   ;# pre on to the nor, far from pda's track
set y_pdb 5.10
set y_pda 4.64

# drain links on metal2
set y_link 2.19
set y_link_gb 1.6
set y_link_pre 7.0

# columns: gates 1.1 apart in a stack, and 0.65 from a gate to a feed-through, a metal1 column that
# takes an output from the nfet row to the pfet row past the gate contacts
set pitch 1.1
set to_ft 0.65
set x_a 1.0
set x_ft_en [expr {$x_a + $to_ft}]
set x_b1 [expr {$x_ft_en + $to_ft}]
set x_b2 [expr {$x_b1 + $pitch}]
set x_b3 [expr {$x_b2 + $pitch}]
set x_ft_s [expr {$x_b3 + $to_ft}]
set x_ft_r [expr {$x_ft_s + 0.5}]
set x_c2 [expr {$x_ft_r + $to_ft}]
set x_c1 [expr {$x_c2 + $pitch}]
set x_ft_g [expr {$x_c1 + $to_ft}]
set x_d2 [expr {$x_ft_g + $to_ft}]
set x_d1 [expr {$x_d2 + $pitch}]
set x_ft_gb [expr {$x_d1 + $to_ft + 0.05}]   ;# clear of the via on M17's drain
set x_e2 [expr {$x_ft_gb + $to_ft}]
set x_e1 [expr {$x_e2 + $pitch}]
set x_f2 [expr {$x_e1 + 1.2}]
set x_f1 [expr {$x_f2 + $pitch}]
set x_ft_pre [expr {$x_f1 + 0.7}]   ;# its via clear of M23's source
set x_h [expr {$x_ft_pre + 1.4}]
set x_ft_clkc [expr {$x_h + 1.485}]
set x_dc [expr {$x_ft_clkc + 0.75}]
set x_dr [expr {$x_dc + 1.05 + ($dly_l + 0.29) / 2.0}]   ;# M36's diffusion 0.27 clear of M35's
set x_pda [expr {$x_dr + ($dly_l + 0.29) / 2.0}]   ;# M36's drain strip
set x_ft_pda [expr {$x_pda + 0.45}]
set x_cap [expr {$x_ft_pda + 0.6 + ($cap_w + 0.29) / 2.0}]
set x_dd [expr {$x_cap + 1.8}]
set x_ft_pdb [expr {$x_dd + $to_ft}]
set x_na [expr {$x_ft_pdb + 0.7}]   ;# the nor beside the inverter keeps pdb's track short
set x_nb [expr {$x_na + $pitch}]
set x_ft_cbpre [expr {$x_nb + $to_ft}]
set x_i [expr {$x_ft_cbpre + 1.4}]
set x_ft_clkcb [expr {$x_i + 1.47}]
set width [expr {$x_ft_clkcb + 0.55}]

row_frame $width

# feed-through: a metal1 column past the gate contacts, with jogs onto the drain strips
proc feed {x y0 y1 {w 0.3}} { vwire metal1 $x $y0 $y1 $w }
proc jog {name i x w} {
    global pin
    set xs [lindex [dict get $pin($name) strips] $i]
    set e [dict get $pin($name) edge]
    set s [dict get $pin($name) dir]
    rect metal1 [expr {min($xs - 0.115, $x)}] $e [expr {max($xs + 0.115, $x)}] [expr {$e - $s * $w}]
}

# one gate wire for each nfet and pfet pair
proc column {n p} {
    global pin
    gate $n [dict get $pin($p) gate]
}

# via1 along a strip
proc via1_bar {x y0 y1} {
    rect metal1 [expr {$x - 0.16}] [expr {$y0 - 0.03}] [expr {$x + 0.16}] [expr {$y1 + 0.03}]
    rect metal2 [expr {$x - 0.16}] [expr {$y0 - 0.03}] [expr {$x + 0.16}] [expr {$y1 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# en = not pd
device m1 pfet_01v8 $en_p_w $p_l 1 $x_a [expr {$y_p_logic + $en_p_w}] down
device m2 nfet_01v8 $en_n_w $n_l 1 $x_a [expr {$y_n_logic - $en_n_w}] up
strip m1 0 $y_vdda
strip m2 0 $y_vssa
column m2 m1
jog m1 1 $x_ft_en $en_p_w
jog m2 1 $x_ft_en $en_n_w
feed $x_ft_en [expr {$y_n_logic - $en_n_w}] [expr {$y_p_logic + $en_p_w}]

# s = nor(pd, g, clk): pfets in series from vdda, nfets in parallel
foreach p {m3 m4 m5} n {m6 m7 m8} x [list $x_b1 $x_b2 $x_b3] {
    device $p pfet_01v8 $nor_p_w $p_l 1 $x [expr {$y_p_logic + $nor_p_w}] down
    device $n nfet_01v8 $nor_n_w $n_l 1 $x [expr {$y_n_logic - $nor_n_w}] up
    column $n $p
}
strip m3 0 $y_vdda
bridge m3 1 m4 0 $nor_p_w
bridge m4 1 m5 0 $nor_p_w
strip m6 0 $y_vssa
bridge m6 1 m7 0 $nor_n_w
bridge m7 1 m8 0 $nor_n_w
strip m7 1 $y_vssa
jog m5 1 $x_ft_s $nor_p_w
jog m8 1 $x_ft_s $nor_n_w
feed $x_ft_s [expr {$y_n_logic - $nor_n_w}] [expr {$y_p_logic + $nor_p_w}]
set x [expr {($x_b1 + $x_b2) / 2.0}]
via1 $x $y_link
via1 $x_ft_s $y_link
hwire metal2 $y_link $x $x_ft_s 0.2

# r = nor(gb, en), drawn mirrored so that its output faces the one of s
foreach p {m10 m9} n {m12 m13} x [list $x_c2 $x_c1] {
    device $p pfet_01v8 $nor_p_w $p_l 1 $x [expr {$y_p_logic + $nor_p_w}] down
    device $n nfet_01v8 $nor_n_w $n_l 1 $x [expr {$y_n_logic - $nor_n_w}] up
    column $n $p
}
bridge m10 1 m9 0 $nor_p_w
strip m9 1 $y_vdda
bridge m12 1 m13 0 $nor_n_w
strip m12 0 $y_vssa
strip m13 1 $y_vssa
jog m10 0 $x_ft_r $nor_p_w
feed $x_ft_r [expr {$y_link - 0.16}] [expr {$y_p_logic + $nor_p_w}]
set x [expr {($x_c2 + $x_c1) / 2.0}]
via1 $x $y_link
via1 $x_ft_r $y_link
hwire metal2 $y_link $x_ft_r $x 0.2

# gate latch: g = nor(r, gb), gb = nor(s, g), each with its output on its left
foreach p {m16 m15} n {m18 m17} x [list $x_d2 $x_d1] {
    device $p pfet_01v8 $lat_p_w $p_l 1 $x [expr {$y_p_logic + $lat_p_w}] down
    device $n nfet_01v8 $lat_n_w $n_l 1 $x [expr {$y_n_logic - $lat_n_w}] up
    column $n $p
}
bridge m16 1 m15 0 $lat_p_w
strip m15 1 $y_vdda
bridge m18 1 m17 0 $lat_n_w
strip m18 1 $y_vssa
jog m16 0 $x_ft_g $lat_p_w
jog m18 0 $x_ft_g $lat_n_w
feed $x_ft_g [expr {$y_n_logic - $lat_n_w}] [expr {$y_p_logic + $lat_p_w}]
set x [lindex [dict get $pin(m17) strips] 1]
via1 $x $y_link
via1 $x_ft_g $y_link
hwire metal2 $y_link $x_ft_g $x 0.2

foreach p {m20 m19} n {m22 m21} x [list $x_e2 $x_e1] {
    device $p pfet_01v8 $lat_p_w $p_l 1 $x [expr {$y_p_logic + $lat_p_w}] down
    device $n nfet_01v8 $lat_n_w $n_l 1 $x [expr {$y_n_logic - $lat_n_w}] up
    column $n $p
}
bridge m20 1 m19 0 $lat_p_w
strip m19 1 $y_vdda
bridge m22 1 m21 0 $lat_n_w
strip m22 1 $y_vssa
jog m20 0 $x_ft_gb $lat_p_w
jog m22 0 $x_ft_gb $lat_n_w
feed $x_ft_gb [expr {$y_link_gb - 0.16}] [expr {$y_p_logic + $lat_p_w}]
set x [strip m21 1 $y_link_gb]
via1 $x $y_link_gb
via1 $x_ft_gb $y_link_gb
hwire metal2 $y_link_gb $x_ft_gb $x 0.2

# pre = nand(clk, g): pfets in parallel on a shared drain, nfets in series to vssa
foreach p {m24 m23} n {m26 m25} x [list $x_f2 $x_f1] {
    device $p pfet_01v8 $nand_w $p_l 1 $x [expr {$y_p_drive + $nand_w}] down
    device $n nfet_01v8 $nand_w $n_l 1 $x [expr {$y_n_drive - $nand_w}] up
    column $n $p
}
strip m24 0 $y_vdda
strip m23 1 $y_vdda
bridge m24 1 m23 0 $nand_w
strip m26 0 $y_vssa
bridge m26 1 m25 0 $nand_w
jog m25 1 $x_ft_pre $nand_w
feed $x_ft_pre [expr {$y_n_drive - $nand_w}] [expr {$y_link_pre + 0.16}]
set x [expr {($x_f2 + $x_f1) / 2.0}]
via1 $x $y_link_pre
via1 $x_ft_pre $y_link_pre
hwire metal2 $y_link_pre $x $x_ft_pre 0.2

# clkc driver: drains on the inner strips, sources on the outer ones
fingers m27 pfet_01v8 [expr {$clkc_p_w / 4}] $p_l 4 $x_h [expr {$y_p_clkc + $clkc_p_w / 4}] down
fingers m28 nfet_01v8 [expr {$clkc_n_w / 2}] $n_l 2 $x_h [expr {$y_n_drive - $clkc_n_w / 2}] up
foreach i {0 2 4} { strip m27 $i $y_vdda }
foreach i {0 2} { strip m28 $i $y_vssa }
column m28 m27

# delay: pda rises through M36 onto M40 after pre falls, and the inverter squares it into pdb
device m35 pfet_01v8 $dly_w $p_l 1 $x_dc [expr {$y_p_drive + $dly_w}] down
device m36 pfet_01v8 $dly_w $dly_l 1 $x_dr [expr {$y_p_drive + $dly_w}] down
device m37 nfet_01v8 $dly_w $n_l 1 $x_dc [expr {$y_n_drive - $dly_w}] up
column m37 m35
strip m35 0 $y_vdda
bridge m35 1 m36 0 $dly_w
gate m36 $y_vssa
strip m37 0 $y_vssa
lassign [strip_via m37 1 $dly_w] x y_link_pda
# M36's gate contact spans its channel, so the drain leaves sideways at the channel's edge
rect metal1 $x_pda [expr {$y_p_drive + 0.02}] [expr {$x_ft_pda + 0.15}] [expr {$y_p_drive + $dly_w - 0.02}]
feed $x_ft_pda [expr {$y_link_pda - 0.16}] [expr {$y_p_drive + $dly_w - 0.02}]
via1 $x_ft_pda $y_link_pda
hwire metal2 $y_link_pda $x $x_ft_pda 0.2

device m40 nfet_01v8 $cap_w $cap_w 1 $x_cap [expr {$y_n_drive - $cap_w}] up
strip m40 0 $y_vssa
strip m40 1 $y_vssa
gate m40 $y_pda

device m38 pfet_01v8 $dly_w $p_l 1 $x_dd [expr {$y_p_drive + $dly_w}] down
device m39 nfet_01v8 $dly_inv_n_w $n_l 1 $x_dd [expr {$y_n_drive - $dly_inv_n_w}] up
column m39 m38
strip m38 0 $y_vdda
strip m39 0 $y_vssa
jog m38 1 $x_ft_pdb $dly_w
jog m39 1 $x_ft_pdb $dly_inv_n_w
feed $x_ft_pdb [expr {$y_n_drive - $dly_inv_n_w}] [expr {$y_p_drive + $dly_w}]

# pre-driver of clkcb: cbpre = nor(pre, pdb), pfets in series from vdda with pre at the rail, nfets
# in parallel
foreach p {m31 m33} n {m32 m34} x [list $x_na $x_nb] {
    device $p pfet_01v8 $nor2_p_w $p_l 1 $x [expr {$y_p_drive + $nor2_p_w}] down
    device $n nfet_01v8 $nor2_n_w $n_l 1 $x [expr {$y_n_drive - $nor2_n_w}] up
    column $n $p
}
strip m31 0 $y_vdda
bridge m31 1 m33 0 $nor2_p_w
strip m32 0 $y_vssa
bridge m32 1 m34 0 $nor2_n_w
strip m34 1 $y_vssa
jog m33 1 $x_ft_cbpre $nor2_p_w
set y_link_cbpre [expr {$y_n_drive - $nor2_n_w / 2.0}]
feed $x_ft_cbpre [expr {$y_link_cbpre - 0.16}] [expr {$y_p_drive + $nor2_p_w}]
set x [expr {($x_na + $x_nb) / 2.0}]
via1 $x $y_link_cbpre
via1 $x_ft_cbpre $y_link_cbpre
hwire metal2 $y_link_cbpre $x $x_ft_cbpre 0.2

# clkcb driver
fingers m29 pfet_01v8 [expr {$clkcb_p_w / 4}] $clkcb_p_l 4 $x_i [expr {$y_p_drive + $clkcb_p_w / 4}] down
fingers m30 nfet_01v8 [expr {$clkcb_n_w / 2}] $n_l 2 $x_i [expr {$y_n_drive - $clkcb_n_w / 2}] up
foreach i {0 2 4} { strip m29 $i $y_vdda }
foreach i {0 2} { strip m30 $i $y_vssa }
column m30 m29

# clock outputs: via bars along the drain strips, metal2 plates to a wide feed-through beside
# each driver, which carries the edge current past the gate contacts
foreach p {m27 m29} n {m28 m30} x_ft [list $x_ft_clkc $x_ft_clkcb] port {clkc clkcb} {
    set strips [dict get $pin($p) strips]
    set p_top [dict get $pin($p) edge]
    set p_w [expr {$p eq "m27" ? $clkc_p_w / 4 : $clkcb_p_w / 4}]
    set n_w [expr {$n eq "m28" ? $clkc_n_w / 2 : $clkcb_n_w / 2}]
    set p0 [expr {$p_top - $p_w + 0.3}]
    set p1 [expr {$p_top - 0.3}]
    set n0 [expr {$y_n_drive - $n_w + 0.2}]
    set n1 [expr {$y_n_drive - 0.2}]
    foreach i {1 3} { via1_bar [lindex $strips $i] $p0 $p1 }
    via1_bar [lindex [dict get $pin($n) strips] 1] $n0 $n1
    via1_bar $x_ft $p0 $p1
    via1_bar $x_ft $n0 $n1
    feed $x_ft [expr {$n0 - 0.03}] [expr {$p1 + 0.03}] 0.5
    rect metal2 [expr {[lindex $strips 1] - 0.16}] [expr {$p0 - 0.03}] [expr {$x_ft + 0.25}] [expr {$p1 + 0.03}]
    rect metal2 [expr {[lindex [dict get $pin($n) strips] 1] - 0.16}] [expr {$n0 - 0.03}] \
        [expr {$x_ft + 0.25}] [expr {$n1 + 0.03}]
    label_on metal2 [expr {$x_ft - 0.5}] [expr {($p0 + $p1) / 2.0}] $port
}

# gate tracks, with a via on every column and feed-through of the net
foreach {net y xs} [list \
        pd $y_pd [list $x_a $x_b1] \
        en $y_en [list $x_ft_en $x_c2] \
        s $y_s [list $x_ft_s $x_e1] \
        g $y_g [list $x_b2 $x_ft_g $x_e2 $x_f2] \
        clk $y_clk [list $x_b3 $x_f1] \
        r $y_r [list $x_ft_r $x_d1] \
        gb $y_gb [list $x_c1 $x_d2 $x_ft_gb] \
        pre $y_pre [list $x_ft_pre $x_h $x_dc] \
        pre $y_pre_nor [list $x_dc $x_na] \
        pdb $y_pdb [list $x_ft_pdb $x_nb] \
        pda $y_pda [list $x_ft_pda $x_cap $x_dd] \
        cbpre $y_cbpre [list $x_ft_cbpre $x_i]] {
    foreach x $xs { via1 $x $y }
    hwire metal2 $y [lindex $xs 0] [lindex $xs end] [expr {$net eq "pre" ? 0.3 : 0.2}]
}

# ports
label_on metal2 $x_a $y_pd pd
label_on metal2 $x_ft_en $y_en en
label_on metal2 $x_b3 $y_clk clk
label_on metal1 1.0 0.3 vssa
label_on metal1 1.0 11.7 vdda

select top cell
puts "iwf_clkdrv: [box values] (internal units of 5 nm)"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
