# iwf_bank: seven iwf_cmp slices in one row, drawn with the kit's device generators
# run from the project root: magic -dnull -noconsole -rcfile sky130A.magicrc layout/iwf_bank.tcl

# device sizes in um, as in xschem/iwf_cmp.sch; w is one finger's width
set in_w 0.6     ;# input unit, two to each input device
set in_l 3.0
set comp_w 0.6   ;# compensation unit, gate on xa or xb, source and drain on one tail
set comp_l 1.5
set kick_w 0.6   ;# kick cancellation, two fingers a pin, source and drain on clkc
set kick_l 1.5
set tail_w 1.0   ;# tail switch, one finger for each tail around a shared source
set tail_l 0.3
set rst_w 0.42   ;# first-stage reset
set rst_l 0.5
set st2_w 6.0    ;# second-stage input
set st2_l 0.15
set ln_w 1.0     ;# latch nfet
set ln_l 0.15
set lp_w 2.0     ;# latch pfet
set lp_l 0.15
set sw_w 0.42    ;# latch supply switch, two fingers around a shared drain
set sw_l 0.3

set gds_out build/layout/iwf_bank.gds

# refp and refn tap of comparator k
proc refp_tap {k} { return t[expr {12 + $k}] }
proc refn_tap {k} { return t[expr {20 - $k}] }

# drawing grid
set pitch 0.6      ;# m2 track pitch
set lane 0.8       ;# m3 lane pitch
set rail 0.8       ;# m4 rail pitch
set unit_gap 0.5   ;# diffusion gap between input units
set unit_pitch [expr {$in_l + 0.58 + $unit_gap}]

drc off
snap internal
cellname rename (UNNAMED) iwf_bank
load iwf_bank
source [file join [file dirname [info script]] iwf_draw.tcl]

# rows, bottom to top
set rails {t13 t14 t15 t16 t17 t18 t19 shield_lo inp inn shield_hi}
set i 0
foreach r $rails {
    set rail_y($r) [expr {0.5 + $i * $rail}]
    incr i
}
set y_t0 [expr {$rail_y(shield_hi) + 1.0}]
set i 0
foreach net {shield0 xa xb shield1 tailp tailn} {
    set y_qb($net) [expr {$y_t0 + 0.8 + $i * $pitch}]
    incr i
}
set row_h [expr {max($in_w, $comp_w)}]
set y_rowb [expr {$y_qb(tailn) + 0.6}]
set y_q [expr {$y_rowb + $row_h + 0.85}]
set i 0
foreach net {refp inn inp refn} {
    set y_gate($net) [expr {$y_q + $i * $pitch}]
    incr i
}
set y_rowt [expr {$y_gate(refn) + 0.85}]
set i 1
foreach net {tailp tailn x} {
    set y_qt($net) [expr {$y_rowt + $row_h + $i * $pitch}]
    incr i
}
set y_t1 [expr {$y_qt(x) + 0.8}]
set y_a [expr {$y_t1 + 0.8}]
set y_rown [expr {$y_a + 0.6}]
# the kick units' gate via sits below the contact's centre, or its pad comes within 0.14 um
# of the middle strip
set y_kick [expr {$y_rown - 0.35}]
set wn_max [expr {max($st2_w, $ln_w, $tail_w, $kick_w)}]
set y_b0 [expr {$y_rown + $wn_max + 0.85}]
set i 0
foreach net {x shield0 out_lo out_hi shield1 clkc shield2 clkcb} {
    set y_b($net) [expr {$y_b0 + $i * $pitch}]
    incr i
}
set wp_max [expr {max($rst_w, $lp_w, $sw_w)}]
set y_rowp [expr {$y_b(clkcb) + 0.9 + $wp_max}]
set y_c0 [expr {$y_rowp + 0.6}]
set y_c1 [expr {$y_rowp + 1.2}]
set y_t3 [expr {$y_rowp + 2.0}]

# columns of the left half; the right half is their mirror
set x_st2 8.0
set x_latch 4.0
set x_out 6.0
set x_comp [expr {1.5 * $unit_pitch + $in_l / 2.0 + 0.29 + $unit_gap + $comp_l / 2.0 + 0.29}]
set x_strap [expr {$x_comp + $comp_l / 2.0 + 0.145}]
set quad_half [expr {$x_comp + $comp_l / 2.0 + 0.29}]
set kick_half [expr {$kick_l + 0.29 + 0.145}]
set x_xa [expr {-$x_comp}]
set x_in [expr {-max($x_st2 + $st2_l / 2.0 + 0.29 + 0.5 + $kick_half, \
                     $x_comp + 0.7 + $kick_half, $quad_half + 0.7 + $lane)}]
set x_ref [expr {$x_in + $lane}]
set x_tail [expr {$tail_l + 0.29}]
set slice_pitch [expr {2 * (-$x_in + $kick_half + 0.3)}]

proc slice {k xc} {
    global in_w in_l comp_w comp_l kick_w kick_l tail_w tail_l rst_w rst_l st2_w st2_l
    global ln_w ln_l lp_w lp_l sw_w sw_l pin
    global unit_pitch row_h y_qb y_rowb y_gate y_rowt y_qt y_t1 y_a y_rown y_kick y_b
    global y_rowp y_c0 y_c1 y_t3 x_comp x_strap x_xa x_ref x_in x_tail x_st2 x_latch x_out rail_y

    # input rows, tailp A xa D tailn | tailp C xb B tailn over the same row turned half a turn,
    # so that every centroid lies on the axis and the mirror maps inp onto inn and tailp onto tailn
    # the compensation units close the rows, xa's on the left and xb's on the right
    # each unit is gate, kind, left strip, right strip
    set rows {
        t {{xa comp tailp tailp} {inp in tailp xa} {refn in xa tailn}
           {refp in tailp xb} {inn in xb tailn} {xb comp tailn tailn}}
        b {{xa comp tailn tailn} {inn in tailn xb} {refp in xb tailp}
           {refn in tailn xa} {inp in xa tailp} {xb comp tailp tailp}}
    }
    set off [expr {min(0.6, $in_l / 2.0 - 0.2)}]
    set lanes [list xa [expr {$xc + $x_xa}] xb [expr {$xc - $x_xa}]]
    foreach {row units} $rows {
        set strips {}
        for {set i 0} {$i < 6} {incr i} {
            lassign [lindex $units $i] net kind left right
            set name c${k}_${row}$i
            if {$kind eq "comp"} {
                set w $comp_w
                set l $comp_l
                set x [expr {$xc + ($i < 3 ? -1 : 1) * $x_comp}]
            } else {
                set w $in_w
                set l $in_l
                set x [expr {$xc + ($i - 2.5) * $unit_pitch}]
            }
            if {$row eq "t"} {
                device $name nfet_01v8_lvt $w $l 1 $x [expr {$y_rowt + $w}] down
                set y0 $y_rowt
                set y1 [expr {$y_rowt + $w}]
            } else {
                device $name nfet_01v8_lvt $w $l 1 $x [expr {$y_rowb + $row_h - $w}] up
                set y0 [expr {$y_rowb + $row_h - $w}]
                set y1 [expr {$y_rowb + $row_h}]
            }
            lassign [dict get $pin($name) strips] xl xr
            lappend strips [list $xl $left $y0 $y1 $i] [list $xr $right $y0 $y1 $i]

            # compensation gates straight up to the lane of xa or xb
            if {$kind eq "comp"} {
                set gy [dict get $pin($name) gate]
                via1 $x $gy
                via2 $x $gy
                continue
            }

            # gate stubs, each row's on its own side of the unit's centre so that they never meet
            set side [expr {$i < 3 ? -1 : 1}]
            set dx [expr {$row eq "t" ? $side * $off : -$side * $off}]
            set gx [gate $name $y_gate($net) $dx]
            via1 $gx $y_gate($net)
        }

        # neighbouring strips on one net are bridged and share one stub
        set nodes {}
        set last {}
        foreach strip $strips {
            lassign $strip x net y0 y1 unit
            if {$last ne "" && [lindex $last 1] eq $net && [lindex $last 4] != $unit} {
                lassign $last xp - py0 py1
                set b0 [expr {max($y0, $py0)}]
                set b1 [expr {min($y1, $py1)}]
                rect metal1 [expr {$xp - 0.115}] $b0 [expr {$x + 0.115}] $b1
                set nodes [lreplace $nodes end end [list [expr {($xp + $x) / 2.0}] $net $b0 $b1 $unit]]
            } else {
                lappend nodes $strip
            }
            set last $strip
        }

        # stubs out of the row to the tail straps and the drain tracks
        foreach node $nodes {
            lassign $node x net y0 y1
            if {$row eq "t"} {
                set y_strap $y_qt([expr {[string match tail* $net] ? $net : "x"}])
                vwire metal1 $x [expr {$y1 - 0.1}] $y_strap 0.23
                via1 $x $y_strap
                if {![string match tail* $net]} {
                    hwire metal2 $y_strap $x [dict get $lanes $net]
                }
            } elseif {[string match tail* $net]} {
                vwire metal1 $x [expr {$y0 + 0.1}] $y_qb($net) 0.23
                via1 $x $y_qb($net)
            } else {
                # xb's stub runs on to xa's track, under xa's via, so both stubs have one length
                vwire metal1 $x [expr {$y0 + 0.1}] $y_qb(xa) 0.23
                via1 $x $y_qb($net)
                hwire metal2 $y_qb($net) $x [dict get $lanes $net]
            }
        }
    }

    # tail straps across the whole row, and a lane from each up to its tail switch
    foreach net {tailp tailn} sign {-1 1} {
        hwire metal2 $y_qt($net) [expr {$xc - $x_strap}] [expr {$xc + $x_strap}]
        hwire metal2 $y_qb($net) [expr {$xc - $x_strap}] [expr {$xc + $x_strap}]
        set x [expr {$xc + $sign * $x_tail}]
        via2 $x $y_qb($net)
        via2 $x $y_qt($net)
        vwire metal3 $x $y_qb($net) $y_a 0.4
    }

    # gate tracks over the whole slice, so that inp and inn see the same rows and straps
    set gate_lanes [list inp [expr {$xc + $x_in}] refn [expr {$xc + $x_ref}] \
                        refp [expr {$xc - $x_ref}] inn [expr {$xc - $x_in}]]
    set taps [list inp inp inn inn refp [refp_tap $k] refn [refn_tap $k]]
    foreach {net x} $gate_lanes {
        hwire metal2 $y_gate($net) [expr {$xc + $x_in}] [expr {$xc - $x_in}]
        via2 $x $y_gate($net)
        set r $rail_y([dict get $taps $net])
        set top [expr {[string match ref* $net] ? $y_gate($net) : $y_kick}]
        vwire metal3 $x $r $top 0.4
        via3 $x $r
    }

    # second stage, latch, reset and kick cancellation, each pair mirrored about the slice axis
    foreach sign {-1 1} half {a b} {
        set xs [expr {$xc + $sign * $x_st2}]
        set xl [expr {$xc + $sign * $x_latch}]
        device c${k}_st2$half nfet_01v8 $st2_w $st2_l 1 $xs $y_rown up
        device c${k}_ln$half nfet_01v8 $ln_w $ln_l 1 $xl $y_rown up
        device c${k}_rst$half pfet_01v8 $rst_w $rst_l 1 $xs $y_rowp down
        device c${k}_lp$half pfet_01v8 $lp_w $lp_l 1 $xl $y_rowp down
        set xk [expr {$xc + $sign * -$x_in}]
        device c${k}_kick$half nfet_01v8_lvt $kick_w $kick_l 2 $xk [expr {$y_rown + $kick_w}] down
    }
    device c${k}_tail nfet_01v8 $tail_w $tail_l 2 $xc $y_rown up
    device c${k}_sw pfet_01v8 $sw_w $sw_l 2 $xc $y_rowp down

    # wiring of each half; strip 0 of a device is its left one
    foreach sign {-1 1} half {a b} net {xa xb} {
        set x_lane [dict get $lanes $net]
        set outer [expr {$sign < 0 ? 0 : 1}]
        set inner [expr {1 - $outer}]
        set xo [expr {$xc + $sign * $x_out}]

        # sources to the supplies
        strip c${k}_st2$half $outer $y_t1
        strip c${k}_ln$half $inner $y_t1
        strip c${k}_rst$half $outer $y_t3

        # outputs in channel A
        set x1 [strip c${k}_st2$half $inner $y_a]
        set x2 [strip c${k}_ln$half $outer $y_a]
        via1 $x1 $y_a
        via1 $x2 $y_a
        hwire metal2 $y_a $x1 $x2
        via2 $xo $y_a

        # xa or xb up its lane through the compensation gates
        set gx [gate c${k}_st2$half $y_b(x)]
        via1 $gx $y_b(x)
        hwire metal2 $y_b(x) $x_lane $gx
        set xr [strip c${k}_rst$half $inner $y_c0]
        via1 $xr $y_c0
        hwire metal2 $y_c0 $x_lane $xr
        foreach y [list $y_qb($net) $y_qt(x) $y_b(x) $y_c0] { via2 $x_lane $y }
        vwire metal3 $x_lane [expr {$y_qb(xa) - 0.2}] $y_c0 0.4

        # reset gates on clkc
        set gx [gate c${k}_rst$half $y_b(clkc)]
        via1 $gx $y_b(clkc)

        # latch pfet drains and sources
        set xd [strip c${k}_lp$half $outer $y_c0]
        via1 $xd $y_c0
        hwire metal2 $y_c0 $xo $xd
        set xs [strip c${k}_lp$half $inner $y_c1]
        via1 $xs $y_c1
        via2 $xo $y_c0
        vwire metal3 $xo $y_a $y_c0 0.4

        # kick units on the pin's lane, their strips joined and taken up to clkc
        set xk [gate c${k}_kick$half $y_kick]
        via1 $xk $y_kick
        via2 $xk $y_kick
        set y_bar [expr {$y_rown + $kick_w + 0.3}]
        foreach i {0 1 2} { set xj($i) [strip c${k}_kick$half $i $y_bar] }
        hwire metal1 $y_bar $xj(0) $xj(2) 0.23
        vwire metal1 $xk $y_bar $y_b(clkc) 0.23
        via1 $xk $y_b(clkc)
    }

    # latch cross-coupling in channel B: outp takes outn's gates and the reverse
    foreach name [list c${k}_lna c${k}_lpa] { gate $name $y_b(out_hi) }
    foreach name [list c${k}_lnb c${k}_lpb] { gate $name $y_b(out_lo) }
    via1 [expr {$xc - $x_latch}] $y_b(out_hi)
    via1 [expr {$xc + $x_latch}] $y_b(out_lo)
    hwire metal2 $y_b(out_lo) [expr {$xc - $x_out}] [expr {$xc + $x_latch}]
    hwire metal2 $y_b(out_hi) [expr {$xc - $x_latch}] [expr {$xc + $x_out}]
    via2 [expr {$xc - $x_out}] $y_b(out_lo)
    via2 [expr {$xc + $x_out}] $y_b(out_hi)

    # tail switches, tailp and tailn on the outer strips around a vssa source
    strip c${k}_tail 1 $y_t1
    foreach i {0 2} {
        set x [strip c${k}_tail $i $y_a]
        via1 $x $y_a
        via2 $x $y_a
    }
    set gx [gate c${k}_tail $y_b(clkc)]
    via1 $gx $y_b(clkc)

    # latch supply switch
    foreach i {0 2} { strip c${k}_sw $i $y_t3 }
    set x [strip c${k}_sw 1 $y_c1]
    via1 $x $y_c1
    hwire metal2 $y_c1 [expr {$xc - $x_latch}] [expr {$xc + $x_latch}]
    set gx [gate c${k}_sw $y_b(clkcb)]
    via1 $gx $y_b(clkcb)

    # outputs
    label_on metal3 [expr {$xc - $x_out}] [expr {($y_a + $y_c0) / 2.0}] op$k
    label_on metal3 [expr {$xc + $x_out}] [expr {($y_a + $y_c0) / 2.0}] on$k
}

# bank: dummy units, seven slices, dummy units
set end_w [expr {max(2 * $unit_pitch, 4.0)}]
set x0 [expr {-$end_w}]
set x1 [expr {7 * $slice_pitch + $end_w}]
for {set k 1} {$k <= 7} {incr k} {
    slice $k [expr {($k - 0.5) * $slice_pitch}]
}

# end dummies, shorted to vssa
set end_x [expr {0.5 * $unit_pitch + 0.5}]
foreach side {l r} xd [list [expr {$x0 + $end_x}] [expr {$x1 - $end_x}]] {
    set h [expr {$in_l / 2.0 + 0.26}]
    device end${side}_t nfet_01v8_lvt $in_w $in_l 1 $xd $y_rowt up
    rect metal1 [expr {$xd - $h}] $y_rowt [expr {$xd + $h}] [expr {$y_rowt + $in_w + 0.4}]
    vwire metal1 $xd $y_rowt $y_t1 0.4
    set yb [expr {$y_rowb + $row_h}]
    device end${side}_b nfet_01v8_lvt $in_w $in_l 1 $xd $yb down
    rect metal1 [expr {$xd - $h}] [expr {$yb - $in_w - 0.4}] [expr {$xd + $h}] $yb
    vwire metal1 $xd $yb $y_t0 0.4
}

# lanes of the missing neighbours, on vssa, so that the end slices see the same metal
foreach xv [list [expr {-0.5 * $slice_pitch}] [expr {7.5 * $slice_pitch}]] sign {-1 1} {
    set ref_top [expr {$sign < 0 ? $y_gate(refp) : $y_gate(refn)}]
    foreach x [list $x_in $x_ref] top [list $y_kick $ref_top] {
        set xl [expr {$xv + $sign * $x}]
        vwire metal3 $xl $rail_y(shield_lo) $top 0.4
        via3 $xl $rail_y(shield_lo)
    }
}

# supplies and taps
ptap $y_t0 $x0 $x1
ptap $y_t1 $x0 $x1
set y_well [expr {$y_rowp - $wp_max - 0.7}]
rect nwell [expr {$x0 - 0.3}] $y_well [expr {$x1 + 0.3}] [expr {$y_t3 + 0.5}]
ntap $y_t3 $x0 $x1

# shields and clocks across the bank
# a shield between the clocks keeps clkc's rising edge off clkcb while clkcb is still high
foreach y [list $y_qb(shield0) $y_qb(shield1) $y_b(shield0) $y_b(shield1) $y_b(shield2) $y_b(clkc) $y_b(clkcb)] {
    hwire metal2 $y $x0 $x1
}
foreach r $rails { hwire metal4 $rail_y($r) $x0 $x1 0.4 }

# shields to vssa at both ends
foreach xs [list [expr {$x0 + 0.4}] [expr {$x1 - 0.4}]] {
    vwire metal1 $xs $rail_y(shield_lo) $y_t1 0.4
    vwire metal1 $xs $y_t1 $y_b(shield2) 0.4
    foreach y [list $y_qb(shield0) $y_qb(shield1) $y_b(shield0) $y_b(shield1) $y_b(shield2)] {
        via1 $xs $y
    }
    foreach r {shield_lo shield_hi} {
        via1 $xs $rail_y($r)
        via2 $xs $rail_y($r)
        via3 $xs $rail_y($r)
        square metal3 $xs $rail_y($r) 0.5
    }
}

# ports
set xl [expr {$x0 + 1.5}]
label_on metal1 $xl $y_t0 vssa
label_on metal1 $xl $y_t3 vdda
label_on metal2 $xl $y_b(clkc) clkc
label_on metal2 $xl $y_b(clkcb) clkcb
foreach r {inp inn t13 t14 t15 t16 t17 t18 t19} { label_on metal4 $xl $rail_y($r) $r }

select top cell
puts "iwf_bank: [box values] (internal units of 5 nm)"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
