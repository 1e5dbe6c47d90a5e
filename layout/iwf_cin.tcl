# iwf_cin: the four input plates in a 2 x 2 common centroid, inp inn over inn inp, with the pins on
# the bottom edge and every wire of inp the mirror image of one of inn about the vertical axis
# run from the project root: magic -dnull -noconsole -rcfile sky130A.magicrc layout/iwf_cin.tcl

# plate size in um, as in xschem/iwf_cin.sch
set plate_w 25.0
set plate_l 25.0

set gds_out build/layout/iwf_cin.gds

drc off
snap internal
cellname rename (UNNAMED) iwf_cin
load iwf_cin
source [file join [file dirname [info script]] iwf_draw.tcl]

# the kit's plate: metal3 0.2 um beyond the top plate, and 1.66 um on the side of its bottom
# contact, which faces outwards in every column
set m3_in 0.2
set m3_out 1.66
set ring 1.5       ;# vssa ring on metal3, joined to every bottom plate on its two outer sides
set gap 6.0        ;# metal3 gap of the channels between the plates
set trunk 1.0      ;# width of the pin wires on metal4
set lower 2.2      ;# from the axis: the trunks that feed the bottom row
set upper 0.8      ;# and the ones that feed the top row

set col_w [expr {$m3_out + $plate_w + $m3_in}]
set row_h [expr {$m3_in + $plate_l + $m3_in}]
set width [expr {2 * ($ring + $col_w) + $gap}]
set height [expr {2 * ($ring + $row_h) + $gap}]
set xc [expr {$width / 2.0}]

# top plates: lower left corner of each, left column mirrored
set x_left [expr {$ring + $m3_out}]
set x_right [expr {$xc + $gap / 2.0 + $m3_in}]
set y_bottom [expr {$ring + $m3_in}]
set y_top [expr {$ring + $row_h + $gap + $m3_in}]
set y_mid [expr {$ring + $row_h + $gap / 2.0}]
set y_lo [expr {$y_mid - 0.7}]
set y_hi [expr {$y_mid + 0.7}]

proc plate {name x y flip} {
    global plate_w plate_l
    box [um -300] [um -300] [um -300] [um -300]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $plate_w l $plate_l
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    select clear
    box {*}$b
    select area mimcap
    set c [select bbox]
    select clear
    set dx [expr {[um $x] - [lindex $c 0]}]
    set dy [expr {[um $y] - [lindex $c 1]}]
    select cell $name
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
}

plate cp1 $x_left $y_top 1
plate cn1 $x_right $y_top 0
plate cn2 $x_left $y_bottom 1
plate cp2 $x_right $y_bottom 0

# vssa ring
rect metal3 0 0 $width $ring
rect metal3 0 [expr {$height - $ring}] $width $height
rect metal3 0 0 $ring $height
rect metal3 [expr {$width - $ring}] 0 $width $height

# pin wires: each pin rises in the channel beside its bottom plate, crosses to the other side on
# metal3 in the middle channel and rises on to its top plate; inp's crossing lies 0.7 um below the
# middle and inn's 0.7 um above, so both see the same distances to the plates
set x_edge_l [expr {$x_left + $plate_w - 0.5}]
set x_edge_r [expr {$x_right + 0.5}]
set y_plate_b [expr {$y_bottom + $plate_l / 2.0}]
set y_plate_t [expr {$y_top + $plate_l / 2.0}]
foreach net {inp inn} side {1 -1} y_cross [list $y_lo $y_hi] {
    set x_lo [expr {$xc + $side * $lower}]
    set x_up [expr {$xc - $side * $upper}]
    set x_bottom_plate [expr {$side > 0 ? $x_edge_r : $x_edge_l}]
    set x_top_plate [expr {$side > 0 ? $x_edge_l : $x_edge_r}]

    vwire metal4 $x_lo 0 [expr {$y_cross + 0.5}] $trunk
    rect metal4 $x_lo [expr {$y_plate_b - 1.0}] $x_bottom_plate [expr {$y_plate_b + 1.0}]
    hwire metal3 $y_cross $x_lo $x_up $trunk
    foreach x [list $x_lo $x_up] {
        square metal3 $x $y_cross $trunk
        square via3 $x $y_cross 0.32
    }
    vwire metal4 $x_up [expr {$y_cross - 0.5}] $y_plate_t $trunk
    rect metal4 $x_up [expr {$y_plate_t - 1.0}] $x_top_plate [expr {$y_plate_t + 1.0}]
    label_on metal4 $x_lo 0.75 $net
}
label_on metal3 0.75 0.75 vssa

select top cell
puts "iwf_cin: [box values] (internal units of 5 nm)"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
