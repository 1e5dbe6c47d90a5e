# iwf_ladder: the reference string, its power-down switch and the tap capacitors
# run from the project root: magic -dnull -noconsole -rcfile sky130A.magicrc layout/iwf_ladder.tcl

# device sizes in um, as in xschem/iwf_ladder.sch
set seg_w 1.41
set seg_l 11
set half 16        ;# segments on each side of the switch
set sw_w 9.0       ;# switch finger, 16 of them for W = 144
set sw_nf 16
set sw_l 0.15
set inv_w 2.0
set inv_l 0.15
set cap_side 28
set cq_side 10.5

set gds_out build/layout/iwf_ladder.gds

# drawing grid
set rail 0.8       ;# m4 rail pitch, as in the bank
set rail_w 0.4
set cap_gap 1.0    ;# between tap capacitors on one bottom plate
set col 8.3        ;# capm edges of the t16 and mid capacitors either side of the axis
set y_row 8.4      ;# centre line of the string

drc off
snap internal
cellname rename (UNNAMED) iwf_ladder
load iwf_ladder
source [file join [file dirname [info script]] iwf_draw.tcl]

# bounding box of one layer inside a placed generator cell, in um
proc layer_box {name layer} {
    return [lmap v [layer_bbox $name $layer] { expr {$v / 200.0} }]
}

# a generator cell moved so that one of its layers is centred on x, y
proc centre_on {name layer x y} {
    lassign [layer_box $name $layer] x0 y0 x1 y1
    set dx [expr {[um $x] - [um [expr {($x0 + $x1) / 2.0}]]}]
    set dy [expr {[um $y] - [um [expr {($y0 + $y1) / 2.0}]]}]
    select cell $name
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
}

proc generate {name device args} {
    box [um -400] [um -400] [um -400] [um -400]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

# a transistor with its channel centred on x, y; the strips and the gate contacts are read from
# the generated cell, since their pitch depends on the length. Short fingers of a multi-finger
# device take their gate contacts alternately above and below the channel, so both rows get a bar.
proc fet {name type w l nf x y guard} {
    global strips gate_y
    generate $name $type w $w l $l nf $nf guard $guard topc 1 botc [expr {$nf > 1}]
    set chan [dict get {nfet_01v8 nmos pfet_01v8 pmos} $type]
    set cont [dict get {nfet_01v8 ndiffc pfet_01v8 pdiffc} $type]
    centre_on $name $chan $x $y
    lassign [layer_box $name $cont] x0 - x1 -
    set pitch [expr {($x1 - $x0 - 0.17) / $nf}]
    set strips($name) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips($name) [expr {$x0 + 0.085 + $i * $pitch}]
    }
    lassign [layer_box $name polycont] gx0 g0 gx1 g1
    set gate_y($name) [list [expr {$g1 - 0.085}] [expr {$g0 + 0.085}]]
    if {$nf > 1} {
        foreach gy $gate_y($name) {
            hwire metal1 $gy [expr {$gx0 - 0.03}] [expr {$gx1 + 0.03}] 0.23
        }
    }
}

# contacts from a tap ring's local interconnect to metal1 over a stretch of one side
proc ring_contacts {x0 x1 y} {
    rect viali [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    hwire metal1 $y [expr {$x0 + 0.15}] [expr {$x1 - 0.15}] 0.29
}

# rails, t13 lowest
set taps {13 14 15 16 17 18 19}
foreach k $taps { set rail_y($k) [expr {0.2 + ($k - 13) * $rail}] }
# the metal3 under the rails keeps 1.34 um from every capm (capm.11)
set cap_y0 [expr {$rail_y(19) + $rail_w / 2.0 + 1.4}]
set cap_y1 [expr {$cap_y0 + $cap_side}]

# string: two rows of 18 segments, a dummy at each end of each, either side of the switch
set nw_half 6.23   ;# n-well ring of the switch, outer edge from the axis
set ring_gap 0.6
foreach side {l r} sign {-1 1} {
    generate res_$side res_high_po_1p41 w $seg_w l $seg_l nx [expr {$half + 2}] guard 1
    lassign [layer_box res_$side xpolycontact] x0 y0 x1 y1
    set width [expr {$x1 - $x0 + 1.3}]
    set xc [expr {$sign * ($nw_half + $ring_gap + $width / 2.0)}]
    centre_on res_$side xpolycontact $xc $y_row
    lassign [layer_box res_$side xpolycontact] x0 y0 x1 y1
    lassign [layer_box res_$side ppolyres] - b0 - b1
    set pitch [expr {($x1 - $x0 - $seg_w) / ($half + 1)}]
    for {set i 0} {$i < $half + 2} {incr i} {
        set seg_x($side,$i) [expr {$x0 + $seg_w / 2.0 + $i * $pitch}]
    }
    set ring($side) [list [expr {$x0 - 0.65}] [expr {$x1 + 0.65}]]
}
set pad_top [expr {($b1 + $y1) / 2.0}]
set pad_bot [expr {($b0 + $y0) / 2.0}]
set ring_top [expr {$y1 + 0.65}]
set ring_bot [expr {$y0 - 0.65}]

# segment k of the string as side and index: R1 next to the left dummy, R32 next to the right one
proc segment {k} {
    global half
    if {$k <= $half} { return [list l $k] }
    return [list r [expr {$k - $half}]]
}

# the ends of segment k: its top end is t(k-1) for odd k and t(k) for even k (R1 starts at the top)
proc end_y {k tap} {
    global pad_top pad_bot
    set top [expr {($k % 2 == 1) == ($tap == $k - 1)}]
    return [expr {$top ? $pad_top : $pad_bot}]
}

# series joins at alternating ends, and the tap positions
for {set k 1} {$k < 2 * $half} {incr k} {
    if {$k == $half} { continue }
    lassign [segment $k] s i
    set xa $seg_x($s,$i)
    set xb $seg_x($s,[expr {$i + 1}])
    set y [end_y $k $k]
    rect metal1 [expr {$xa - 0.4}] [expr {$y - 0.5}] [expr {$xb + 0.4}] [expr {$y + 0.5}]
    set tap_x($k) [expr {($xa + $xb) / 2.0}]
    set tap_end($k) $y
}
lassign [segment $half] s i
set t16_x $seg_x($s,$i)
lassign [segment [expr {$half + 1}]] s i
set mid_x $seg_x($s,$i)
set tap_x(16) $t16_x
set tap_end(16) $pad_top

# dummies and the string's ends on the ring
set vssa_pads [list [list l 0 $pad_top] [list l 0 $pad_bot] [list l [expr {$half + 1}] $pad_top] \
                   [list l [expr {$half + 1}] $pad_bot] [list r 0 $pad_top] [list r 0 $pad_bot] \
                   [list r [expr {$half + 1}] $pad_top] [list r [expr {$half + 1}] $pad_bot] \
                   [list l 1 $pad_top]]
foreach pad $vssa_pads {
    lassign $pad s i y
    set x $seg_x($s,$i)
    set yr [expr {$y > $y_row ? $ring_top - 0.085 : $ring_bot + 0.085}]
    rect metal1 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $yr
}
foreach side {l r} {
    lassign $ring($side) x0 x1
    ring_contacts $x0 $x1 [expr {$ring_top - 0.085}]
    ring_contacts $x0 $x1 [expr {$ring_bot + 0.085}]
}

# switch in its isolated p-well
set sw_y $y_row
fet sw nfet_01v8 $sw_w $sw_l $sw_nf 0 $sw_y 1
lassign [layer_box sw psubdiff] px0 py0 px1 py1
# the deep n-well no larger than the rules allow: the p-well is the tap ring grown by 0.13 um,
# the least that Magic's well checks pass, and the n-well ring reaches 1.03 um into the deep n-well
lassign [list [expr {$px0 - 0.13}] [expr {$py0 - 0.13}] [expr {$px1 + 0.13}] [expr {$py1 + 0.13}]] hx0 hy0 hx1 hy1
lassign [list [expr {$hx0 - 1.03}] [expr {$hy0 - 1.03}] [expr {$hx1 + 1.03}] [expr {$hy1 + 1.03}]] dx0 dy0 dx1 dy1
rect dnwell $dx0 $dy0 $dx1 $dy1
rect nwell [expr {$dx0 - 0.4}] [expr {$dy0 - 0.4}] [expr {$dx1 + 0.4}] [expr {$dy1 + 0.4}]
rect pwell $hx0 $hy0 $hx1 $hy1

# n-well ring tap, on vdda, just inside the deep n-well's edge
set tx0 [expr {$dx0 + 0.3}]
set tx1 [expr {$dx1 - 0.3}]
set ty0 [expr {$dy0 + 0.3}]
set ty1 [expr {$dy1 - 0.3}]
ntap $ty0 [expr {$tx0 - 0.25}] [expr {$tx1 + 0.25}]
ntap $ty1 [expr {$tx0 - 0.25}] [expr {$tx1 + 0.25}]
foreach x [list $tx0 $tx1] {
    rect nsubdiff [expr {$x - 0.25}] [expr {$ty0 - 0.25}] [expr {$x + 0.25}] [expr {$ty1 + 0.25}]
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$ty0 + 0.5}] [expr {$x + 0.085}] [expr {$ty1 - 0.5}]
    rect locali [expr {$x - 0.17}] [expr {$ty0 - 0.17}] [expr {$x + 0.17}] [expr {$ty1 + 0.17}]
    rect viali [expr {$x - 0.085}] [expr {$ty0 + 0.5}] [expr {$x + 0.085}] [expr {$ty1 - 0.5}]
    vwire metal1 $x [expr {$ty0 - 0.2}] [expr {$ty1 + 0.2}] 0.4
}

# source strips (even) to t16 and drain strips (odd) to mid, on two straps
set y_src [expr {$sw_y + 1.5}]
set y_drn [expr {$sw_y - 1.5}]
set i 0
foreach x $strips(sw) {
    via1 $x [expr {$i % 2 ? $y_drn : $y_src}]
    incr i
}
hwire metal2 $y_src $t16_x [lindex $strips(sw) end]
hwire metal2 $y_drn [lindex $strips(sw) 0] $mid_x
# body: the p-well's own tap ring to t16, on the side away from the gate link
set xb [expr {$px1 - 0.085}]
hwire metal2 $y_src [lindex $strips(sw) end] $xb
rect viali [expr {$xb - 0.085}] [expr {$y_src - 0.3}] [expr {$xb + 0.085}] [expr {$y_src + 0.3}]
rect metal1 [expr {$xb - 0.15}] [expr {$y_src - 0.36}] [expr {$xb + 0.15}] [expr {$y_src + 0.36}]
via1 $xb $y_src

# the gate rows joined on metal3 over the left end of the device
# the vias sit 0.1 um outside the bars, or their pads come within 0.14 um of the strips
set x_link [expr {[lindex $strips(sw) 0] + 0.34}]
lassign $gate_y(sw) gate_top gate_bot
set link_top [expr {$gate_top + 0.1}]
set link_bot [expr {$gate_bot - 0.1}]
foreach gy [list $link_top $link_bot] {
    via1 $x_link $gy
    via2 $x_link $gy
}
vwire metal3 $x_link $link_bot $link_top 0.4

# tap capacitors in tap order either side of the axis, their bottom-plate contacts turned to the
# top edge, so that the top plates leave downwards to the rails
set x_right [expr {$col + 4 * $cap_side + 3 * $cap_gap + 0.2}]
set cap_yc [expr {$cap_y0 + $cap_side / 2.0}]
for {set n 0} {$n < 4} {incr n} {
    set cx [expr {$col + $n * ($cap_side + $cap_gap) + $cap_side / 2.0}]
    set cap_x([expr {16 - $n}]) [expr {-$cx}]
    set cap_x([expr {$n == 0 ? "mid" : 16 + $n}]) $cx
}
foreach k {13 14 15 16 mid 17 18 19} {
    generate c$k cap_mim_m3_1 w $cap_side l $cap_side
    select cell c$k
    rotate 270
    select clear
    centre_on c$k mimcap $cap_x($k) $cap_yc
}

# one bottom plate on vssa for each group of four, joined under the charge-compensation capacitor
foreach sign {-1 1} {
    rect metal3 [expr {$sign * ($col - 0.2)}] [expr {$cap_y0 - 0.2}] [expr {$sign * $x_right}] [expr {$cap_y1 + 0.2}]
}

# tap rails and the string's taps on them
foreach k $taps {
    set x $tap_x($k)
    set y $rail_y($k)
    via1 $x $tap_end($k)
    vwire metal2 $x $tap_end($k) $y
    via2 $x $y
    if {$k <= 16} {
        rect metal3 [expr {$x - 0.31}] [expr {$y - 0.2}] [expr {$x + 0.31}] [expr {$y + 0.2}]
        hwire metal4 $y $cap_x($k) $x_right $rail_w
        via3 $x $y
    } else {
        hwire metal3 $y $x $cap_x($k) $rail_w
        hwire metal4 $y $cap_x($k) $x_right $rail_w
        via3 $cap_x($k) $y
    }
    vwire metal4 $cap_x($k) $y [expr {$cap_y0 + 0.5}] $rail_w
}

# sheets on vssa down to the string's ring buses, in the gaps next to the t16 and mid capacitors
foreach sign {-1 1} {
    set x [expr {$sign * ($col + $cap_side + $cap_gap / 2.0)}]
    via2 $x [expr {$ring_top - 0.085}]
    via1 $x [expr {$ring_top - 0.085}]
}

# charge-compensation capacitor at the top of the axis, its bottom-plate contact facing mid
set cq_y [expr {$cap_y1 - $cq_side / 2.0}]
generate cq cap_mim_m3_1 w $cq_side l $cq_side
centre_on cq mimcap 0 $cq_y
lassign [layer_box cq via3] qx0 qy0 qx1 qy1
set x_mid [expr {($qx0 + $qx1) / 2.0}]
rect metal4 [expr {$qx0 - 0.08}] [expr {$cq_y - 0.3}] [expr {$col + 1.0}] [expr {$cq_y + 0.3}]

# mid down from that contact to the drain strap and the lower end of R17
via2 $x_mid [expr {$qy0 + 0.3}]
vwire metal2 $x_mid $y_drn [expr {$qy0 + 0.3}]
via1 $mid_x $pad_top
vwire metal2 $mid_x $y_drn $pad_top

# inverter for enb above the switch, the pfet in the n-well of the switch's ring
set y_vdd [expr {$ring_top + 0.6}]
set y_inv [expr {$y_vdd + 1.2 + $inv_w / 2.0}]
set x_p -2.0
set x_n 2.0
fet invp pfet_01v8 $inv_w $inv_l 1 $x_p $y_inv 0
fet invn nfet_01v8 $inv_w $inv_l 1 $x_n $y_inv 1
rect nwell [expr {$x_p - 0.9}] [expr {$dy1 + 0.3}] [expr {$x_p + 0.9}] [expr {$y_inv + $inv_w / 2.0 + 0.6}]

# gates on en, drains on enb
set gy [lindex $gate_y(invp) 0]
hwire metal1 $gy $x_p $x_n 0.23
lassign $strips(invp) p_src p_drn
lassign $strips(invn) n_drn n_src
hwire metal1 $y_inv $p_drn $n_drn 0.23

# enb up to the capacitor's top plate
set x_enb -0.8
set y_enb [expr {$cap_y1 - $cq_side - 1.34 - 0.3}]
via1 $x_enb $y_inv
vwire metal2 $x_enb $y_inv $y_enb
via2 $x_enb $y_enb
via3 $x_enb $y_enb
rect metal3 [expr {$x_enb - 0.31}] [expr {$y_enb - 0.2}] [expr {$x_enb + 0.31}] [expr {$y_enb + 0.2}]
vwire metal4 $x_enb $y_enb [expr {$cap_y1 - $cq_side + 0.5}] $rail_w

# vssa under the compensation capacitor: the sheets joined, and the nfet's source and ring on them
set y_bridge [expr {$y_enb - 0.65}]
rect metal3 [expr {-$col + 0.2}] [expr {$y_vdd - 1.0}] [expr {$col - 0.2}] $y_bridge
vwire metal1 $n_src [expr {$y_inv - $inv_w / 2.0}] [expr {$y_inv + $inv_w / 2.0}] 0.23
via1 $n_src $y_inv
via2 $n_src $y_inv
lassign [layer_box invn psubdiff] - - rx1 -
set xr [expr {$rx1 - 0.085}]
rect viali [expr {$xr - 0.085}] [expr {$y_inv - 0.3}] [expr {$xr + 0.085}] [expr {$y_inv + 0.3}]
rect metal1 $n_src [expr {$y_inv - 0.15}] [expr {$xr + 0.15}] [expr {$y_inv + 0.15}]
rect metal1 [expr {$xr - 0.15}] [expr {$y_inv - 0.36}] [expr {$xr + 0.15}] [expr {$y_inv + 0.36}]

# vdda from the top of R32, the switch's ring and the pfet's source
lassign [segment [expr {2 * $half}]] s i
set x32 $seg_x($s,$i)
via1 $x32 $pad_top
vwire metal2 $x32 $pad_top $y_vdd
via1 $x32 $y_vdd
hwire metal1 $y_vdd $p_src $x32 0.4
vwire metal1 $p_src $y_vdd $y_inv 0.23
vwire metal1 $tx1 $ty1 $y_vdd 0.4

# en from the top edge to the inverter and both gate rows of the switch
set y_top [expr {$cap_y1 + 1.5}]
via1 0 [expr {$gy + 0.1}]
via1 0 $link_top
vwire metal2 0 $link_top $y_top

# ports
label_on metal2 0 [expr {$y_top - 0.3}] en
label_on metal1 [expr {$x32 - 2.0}] $y_vdd vdda
label_on metal1 [expr {[lindex $ring(l) 0] + 1.0}] [expr {$ring_top - 0.085}] vssa
foreach k $taps { label_on metal4 [expr {$x_right - 0.3}] $rail_y($k) t$k }

select top cell
puts "iwf_ladder: [box values] (internal units of 5 nm)"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
