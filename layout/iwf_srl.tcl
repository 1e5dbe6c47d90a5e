# iwf_srl: NOR SR latch in the row-cell frame, the two gates mirrored about the cell's axis
# run from the project root: magic -dnull -noconsole -rcfile sky130A.magicrc layout/iwf_srl.tcl

# device sizes in um, as in xschem/iwf_srl.sch
set p_w 1.3      ;# pfet pair in series
set p_l 0.2
set n_w 0.65     ;# nfet
set n_l 0.15
set cx_w 1.5     ;# capacitor on x1 and x2
set cx_l 1.0
set cq_w 1.0     ;# capacitor on qb
set cq_l 1.0

set gds_out build/layout/iwf_srl.gds

drc off
snap internal
cellname rename (UNNAMED) iwf_srl
load iwf_srl
source [file join [file dirname [info script]] iwf_draw.tcl]

# columns from the axis: input gate, cross-coupled gate, capacitor
set width 10.6
set xc [expr {$width / 2.0}]
set d_in 2.6
set d_cross 1.5
set d_cap 4.05
set d_out [expr {($d_in + $d_cross) / 2.0}]

# rows close to the well's edge, so that gate wires and outputs stay short:
# nfet channels hang from y_n, pfet channels rise from y_p
set y_n 3.0
set y_p 5.8
set y_vssa 0.3
set y_vdda 11.7

# metal2: the cross-coupling with the input ports between its tracks, which keeps q and qb apart,
# then the jog to the pfet output strip
set y_q [expr {$y_n + 0.5}]
set y_in [expr {$y_q + 0.6}]
set y_qb [expr {$y_in + 0.6}]
set y_jog [expr {$y_qb + 0.6}]
set y_x [expr {$y_p + $p_w / 2.0}]

row_frame $width

# one NOR gate for each side; the left one drives q from r, the right one qb from s
foreach side {-1 1} in {r s} pa {m1 m5} pb {m2 m6} na {m3 m7} nb {m4 m8} cap {m9 m10} {
    set outer [expr {$side < 0 ? 0 : 1}]
    set inner [expr {1 - $outer}]
    set x_in [expr {$xc + $side * $d_in}]
    set x_cross [expr {$xc + $side * $d_cross}]
    set x_out [expr {$xc + $side * $d_out}]
    set x_cap [expr {$xc + $side * $d_cap}]

    device $na nfet_01v8 $n_w $n_l 1 $x_in [expr {$y_n - $n_w}] up
    device $nb nfet_01v8 $n_w $n_l 1 $x_cross [expr {$y_n - $n_w}] up
    device $pa pfet_01v8 $p_w $p_l 1 $x_in [expr {$y_p + $p_w}] down
    device $pb pfet_01v8 $p_w $p_l 1 $x_cross [expr {$y_p + $p_w}] down
    device $cap nfet_01v8 $cx_w $cx_l 1 $x_cap [expr {$y_n - $cx_w}] up

    # supplies
    strip $na $outer $y_vssa
    strip $nb $inner $y_vssa
    strip $pa $outer $y_vdda
    foreach i {0 1} { strip $cap $i $y_vssa }

    # output: the nfet drains meet between the columns and rise on metal2, off the gate wires,
    # to the jog below the pfets
    bridge $na $inner $nb $outer $n_w
    set y_bridge [expr {$y_n - $n_w / 2.0}]
    via1 $x_out $y_bridge
    vwire metal2 $x_out $y_bridge $y_jog
    lassign [strip_via $pb $inner $p_w] x_drain y_drain
    hwire metal2 $y_jog $x_out $x_drain
    vwire metal2 $x_drain $y_jog $y_drain

    # stack node to its capacitor
    bridge $pa $inner $pb $outer $p_w
    via1 $x_out $y_x
    hwire metal2 $y_x $x_out $x_cap
    via1 $x_cap $y_x
    vwire metal1 $x_cap [dict get $pin($cap) gate] $y_x 0.23

    # gates
    gate $na [dict get $pin($pa) gate]
    gate $nb [dict get $pin($pb) gate]
    via1 $x_in $y_in
    hwire metal2 $y_in $x_in [expr {$x_in + $side * 0.5}]
    label_on metal2 [expr {$x_in + $side * 0.4}] $y_in $in
}

# cross-coupling, each output to the far gate on a track of its own
foreach y [list $y_q $y_qb] side {-1 1} {
    set x0 [expr {$xc + $side * $d_out}]
    set x1 [expr {$xc - $side * $d_cross}]
    hwire metal2 $y $x0 $x1
    via1 $x1 $y
}
label_on metal2 [expr {$xc - 0.6}] $y_q q
label_on metal2 [expr {$xc + 0.6}] $y_qb qb

# the capacitor on qb sits on the axis, between the two pfet pairs
device m11 pfet_01v8 $cq_w $cq_l 1 $xc [expr {$y_p + $cq_w}] down
foreach i {0 1} { strip m11 $i $y_vdda }
gate m11 $y_qb
via1 $xc $y_qb

label_on metal1 1.0 0.45 vssa
label_on metal1 1.0 11.55 vdda

select top cell
puts "iwf_srl: [box values] (internal units of 5 nm)"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
