# iwf_mux2: NAND-NAND multiplexer in the row-cell frame
# run from the project root: magic -dnull -noconsole -rcfile sky130A.magicrc layout/iwf_mux2.tcl

# device sizes in um, as in xschem/iwf_mux2.sch
set p_l 0.2
set n_l 0.15
set inv_pw 0.84  ;# select inverter
set inv_nw 0.42
set nand_w 0.84  ;# input NAND gates, pfets and nfets
set out_w 1.26   ;# output NAND gate, pfets and nfets

set gds_out build/layout/iwf_mux2.gds

drc off
snap internal
cellname rename (UNNAMED) iwf_mux2
load iwf_mux2
source [file join [file dirname [info script]] iwf_draw.tcl]

# gate columns, left to right: the select inverter, na = nand(a, sb), y = nand(na, nb), nb = nand(b, s);
# in each NAND the first column holds the nfet next to the output
set width 9.2
set pitch 1.1
set gap 1.4
set x_inv 0.85
set x_a [expr {$x_inv + $gap}]
set x_sb [expr {$x_a + $pitch}]
set x_na [expr {$x_sb + $gap}]
set x_nb [expr {$x_na + $pitch}]
set x_b [expr {$x_nb + $gap}]
set x_s [expr {$x_b + $pitch}]

# rows close to the well's edge, so that gate wires and output columns stay short:
# nfet channels hang from y_n, pfet channels rise from y_p, whatever their width
set y_n 3.0
set y_p 5.7
set y_vssa 0.3
set y_vdda 11.7

# metal2: the jogs from the NAND outputs to their nfet drains, then one track a net
set y_jog [expr {$y_n + 0.4}]
set y_s [expr {$y_jog + 0.6}]
set y_sb [expr {$y_s + 0.6}]
set y_mid [expr {$y_sb + 0.6}]   ;# na and nb, which never overlap

row_frame $width

# select inverter; its output leaves both drains on metal1 and rises beside the gate
device m1 pfet_01v8 $inv_pw $p_l 1 $x_inv [expr {$y_p + $inv_pw}] down
device m2 nfet_01v8 $inv_nw $n_l 1 $x_inv [expr {$y_n - $inv_nw}] up
strip m1 0 $y_vdda
strip m2 0 $y_vssa
set x_sbout [expr {$x_inv + $pitch / 2.0}]
rect metal1 [expr {$x_inv + 0.105}] [expr {$y_n - $inv_nw}] [expr {$x_sbout + 0.115}] $y_n
rect metal1 [expr {$x_inv + 0.13}] $y_p [expr {$x_sbout + 0.115}] [expr {$y_p + $inv_pw}]
vwire metal1 $x_sbout [expr {$y_n - $inv_nw / 2.0}] [expr {$y_p + $inv_pw / 2.0}] 0.23
gate m2 [dict get $pin(m1) gate]

# a NAND gate: pfets in parallel around the output, nfets in series from the output strip
# on the left of the first column to vssa on the right of the second
proc nand {x0 w pa pb na nb} {
    global pitch y_n y_p y_vssa y_vdda y_jog p_l n_l pin
    set x1 [expr {$x0 + $pitch}]
    set xo [expr {$x0 + $pitch / 2.0}]
    device $pa pfet_01v8 $w $p_l 1 $x0 [expr {$y_p + $w}] down
    device $pb pfet_01v8 $w $p_l 1 $x1 [expr {$y_p + $w}] down
    device $na nfet_01v8 $w $n_l 1 $x0 [expr {$y_n - $w}] up
    device $nb nfet_01v8 $w $n_l 1 $x1 [expr {$y_n - $w}] up
    strip $pa 0 $y_vdda
    strip $pb 1 $y_vdda
    strip $nb 1 $y_vssa
    bridge $na 1 $nb 0 $w

    # output: the pfet drains meet between the columns, and a jog crosses the first gate
    # to the nfet drain
    bridge $pa 1 $pb 0 $w
    vwire metal1 $xo [expr {$y_p + $w / 2.0}] $y_jog 0.23
    via1 $xo $y_jog
    lassign [strip_via $na 0 $w] xd yd
    vwire metal2 $xd $yd $y_jog
    hwire metal2 $y_jog $xd $xo

    gate $na [dict get $pin($pa) gate]
    gate $nb [dict get $pin($pb) gate]
    return $xo
}

set x_naout [nand $x_a $nand_w m3 m4 m5 m6]
set x_y [nand $x_na $out_w m11 m12 m13 m14]
set x_nbout [nand $x_b $nand_w m7 m8 m9 m10]

# tracks between the gates
foreach {net y x0 x1} [list s $y_s $x_inv $x_s sb $y_sb $x_sbout $x_sb \
                           na $y_mid $x_naout $x_na nb $y_mid $x_nbout $x_nb] {
    hwire metal2 $y $x0 $x1
    via1 $x0 $y
    via1 $x1 $y
}

# ports, on short stubs beside their vias
foreach {net x y dx} [list a $x_a $y_mid -0.5 b $x_b $y_sb 0.5 y $x_y $y_sb 0.5] {
    via1 $x $y
    hwire metal2 $y $x [expr {$x + $dx}]
    label_on metal2 [expr {$x + 0.8 * $dx}] $y $net
}
label_on metal2 [expr {($x_inv + $x_s) / 2.0}] $y_s s
label_on metal1 1.0 0.45 vssa
label_on metal1 1.0 11.55 vdda

select top cell
puts "iwf_mux2: [box values] (internal units of 5 nm)"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
