# iwf_draw: the few drawing procedures that every layout script of the macro sources
# (rectangles, wires, vias, kit devices at fixed coordinates, taps and port labels); no routing.
# Coordinates are in um on Magic's internal grid of 5 nm (snap internal).

proc um {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc hwire {layer y x0 x1 {w 0.3}} {
    set h [expr {$w / 2.0}]
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    rect $layer [expr {$x0 - $h}] [expr {$y - $h}] [expr {$x1 + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 {w 0.3}} {
    set h [expr {$w / 2.0}]
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.4
    square metal4 $x $y 0.4
    square via3 $x $y 0.32
}

# bounding box of one layer inside a placed subcell, in internal units
proc layer_bbox {name layer} {
    select cell $name
    set b [box values]
    select clear
    box {*}$b
    select area $layer
    set c [select bbox]
    select clear
    return $c
}

# moves a generated device so that its channel is centred on x with its source/drain edge on y;
# the generator centres its bounding box, which moves with the contact sides, so the channel
# itself is found and placed
proc place_channel {name chan x y up} {
    set c [layer_bbox $name $chan]
    set dx [expr {[um $x] - ([lindex $c 0] + [lindex $c 2]) / 2}]
    if {$up} {
        set dy [expr {[um $y] - [lindex $c 1]}]
    } else {
        set dy [expr {[um $y] - [lindex $c 3]}]
    }
    select cell $name
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
}

# one kit device, its channel centred on x, its source/drain edge on y
# gate up: the gate contacts lie above the channel, the strips leave downwards
proc device {name type w l nf x y gate} {
    global pin
    set chan [dict get {nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8 pmos} $type]
    set up [expr {$gate eq "up"}]
    box [um -300] [um -300] [um -300] [um -300]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 \
        topc $up botc [expr {!$up}]
    place_channel $name $chan $x $y $up

    # strips and gates, in um, at the generator's finger pitch
    set step [expr {$l + 0.29}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $step}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x + ($i - ($nf - 1) / 2.0) * $step}]
    }
    set s [expr {$up ? -1 : 1}]
    dict set pin($name) strips $strips
    dict set pin($name) edge $y
    dict set pin($name) dir $s
    dict set pin($name) gate [expr {$y - $s * ($w + 0.3)}]

    # join the gate contacts of several fingers
    if {$nf > 1} {
        set hw [expr {max(0.145, $l / 2.0 - 0.02)}]
        set xa [expr {[lindex $gates 0] - $hw}]
        set xb [expr {[lindex $gates end] + $hw}]
        rect metal1 $xa [expr {$y - $s * ($w + 0.15)}] $xb [expr {$y - $s * ($w + 0.44)}]
    }
}

# source or drain strip i of a device to y on metal1
proc strip {name i y} {
    global pin
    set x [lindex [dict get $pin($name) strips] $i]
    set e [dict get $pin($name) edge]
    set s [dict get $pin($name) dir]
    vwire metal1 $x [expr {$e - $s * 0.1}] $y 0.23
    return $x
}

# gate contact of a device to y on metal1, dx from the channel centre
proc gate {name y {dx 0}} {
    global pin
    set strips [dict get $pin($name) strips]
    set x [expr {([lindex $strips 0] + [lindex $strips end]) / 2.0 + $dx}]
    vwire metal1 $x [dict get $pin($name) gate] $y 0.2
    return $x
}

# a tap strip from diffusion to local interconnect, half a height either side of y
proc tap_strip {diff cont y x0 x1 half} {
    rect $diff $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    rect $cont [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x0 + 0.1}] [expr {$y - 0.17}] [expr {$x1 - 0.1}] [expr {$y + 0.17}]
    rect viali [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
}

# substrate and well taps along the bank
proc ptap {y x0 x1} {
    tap_strip psubdiff psubdiffcont $y $x0 $x1 0.25
    hwire metal1 $y $x0 $x1 0.4
}

proc ntap {y x0 x1} {
    tap_strip nsubdiff nsubdiffcont $y $x0 $x1 0.25
    hwire metal1 $y $x0 $x1 0.4
}

proc label_on {layer x y text} {
    square $layer $x $y 0.3
    box [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# frame of the row cells (iwf_srl, iwf_mux2, iwf_clkdrv): 12 um high, the rails on metal1 with
# their taps beneath, and the n-well across the whole width so that neighbours' wells merge;
# the taps stop 0.425 um short of the sides and 0.125 um inside the rails, which keeps their implants
# 0.3 um inside the cell
proc row_frame {width} {
    set x0 0.425
    set x1 [expr {$width - 0.425}]
    tap_strip psubdiff psubdiffcont 0.3 $x0 $x1 0.175
    tap_strip nsubdiff nsubdiffcont 11.7 $x0 $x1 0.175
    rect metal1 0 0 $width 0.6
    rect metal1 0 11.4 $width 12.0
    rect nwell 0 5.0 $width 12.4
}

# metal1 over strip i of one device and strip j of its neighbour, both w wide
proc bridge {name i other j w} {
    global pin
    set xa [lindex [dict get $pin($name) strips] $i]
    set xb [lindex [dict get $pin($other) strips] $j]
    set e [dict get $pin($name) edge]
    set s [dict get $pin($name) dir]
    rect metal1 [expr {min($xa, $xb) - 0.115}] $e [expr {max($xa, $xb) + 0.115}] [expr {$e - $s * $w}]
}

# via1 in the middle of strip i of a device w wide; returns its place
proc strip_via {name i w} {
    global pin
    set x [lindex [dict get $pin($name) strips] $i]
    set y [expr {[dict get $pin($name) edge] - [dict get $pin($name) dir] * $w / 2.0}]
    via1 $x $y
    return [list $x $y]
}

# a kit device of several short fingers, placed as device places one. Below 0.26 um the kit
# alternates the gate contacts between both ends, so the far ones are left without metal, which
# lets the strips pass them to the rails, and a poly bar joins every finger at the near end
proc fingers {name type w l nf x y gate} {
    global pin
    set chan [dict get {nfet_01v8 nmos pfet_01v8 pmos} $type]
    set cont [dict get {nfet_01v8 ndiffc pfet_01v8 pdiffc} $type]
    set up [expr {$gate eq "up"}]
    box [um -300] [um -300] [um -300] [um -300]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 viagate 0
    place_channel $name $chan $x $y $up
    set d [layer_bbox $name $cont]

    # the kit stretches the finger pitch of short gates, so it is read from the contacts
    set step [expr {(([lindex $d 2] - [lindex $d 0]) / 200.0 - 0.17) / $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $step}]
    }
    set s [expr {$up ? -1 : 1}]
    set edge [expr {$y - $s * $w}]
    dict set pin($name) strips $strips
    dict set pin($name) edge $y
    dict set pin($name) dir $s
    dict set pin($name) gate [expr {$edge - $s * 0.3}]

    # near end: the first finger has its contact at the bottom, the next at the top, and so on
    set x0 [expr {$x - ($nf - 1) / 2.0 * $step}]
    set x1 [expr {$x + ($nf - 1) / 2.0 * $step}]
    rect poly [expr {$x0 - $l / 2.0}] [expr {$edge - $s * 0.1}] [expr {$x1 + $l / 2.0}] [expr {$edge - $s * 0.4}]
    set yc [expr {$edge - $s * ($up ? 0.275 : 0.32)}]
    for {set i [expr {$up ? 1 : 0}]} {$i < $nf} {incr i 2} {
        square viali [expr {$x0 + $i * $step}] $yc 0.17
    }
    rect metal1 [expr {$x0 - 0.145}] [expr {$edge - $s * 0.15}] [expr {$x1 + 0.145}] [expr {$edge - $s * 0.44}]
}
