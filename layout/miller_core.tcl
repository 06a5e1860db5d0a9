# Miller core layout

# Device sizes
set mb_w 3.0;   set mb_l 0.3             ;# ib near 0.8 V at 20 uA
set mt_w 50.0;  set mt_l 0.3             ;# tail 750 um, 250x the diode for the ss_hot range
set mt_nf 15                             ;# DC device, the finger count sets every bench's simulation cost
set mr_w 12.5;  set mr_nf 4              ;# RF pair: two pieces of 50 um, gm Rp above 5, gate RC near 13 ps
set mq_w 12.0;  set mq_nf 2              ;# quad 24 um: commutes on 0.4 V of LO, gate RC near 12 ps
set lmin 0.15
set ms_w {0 13.0 1 18.0 2 16.0}          ;# switch finger: Ron 22 ohm per 40 um, branch Q near 20
set ms_nf {0 1 1 1 2 2}                  ;# 13, 18 and 32 um in 4 fingers, to keep the extraction small
set min_w 0.5                            ;# inverter: bit 1 opens the switch
set mip_w 1.0                            ;# inverter pull-up

set c_lo 13.77                           ;# LO coupling
set c_fb 22.0                            ;# feedback coupling: 0.8 of the tank swing reaches the RF gates
set c_tank 11.52                         ;# fixed tank cap: centres codes 0 and 1 on their bands at ss_hot
set c_bit {0 6.33 1 8.69 2 11.25}        ;# trim bits: monotonic steps fitted to the band centres at ss_hot
set c_filt_w 18.0;  set c_filt_l 30.0    ;# bias filter: two plates a node, 2.2 pF over its resistor

set r_bias 19.07                         ;# bias feed, far above 1/wC
set r_d1 2.98                            ;# quad gates at 1.45 V
set r_d2 3.62                            ;# bias divider: 91 uA, so the taps pre-charge the filters in time
set r_d3 9.5                             ;# RF gates at 1.0 V
set r_sw 28.61                           ;# switch node DC path
set r_filt_l 32.6;  set r_filt_nx 20     ;# bias filter: 724 kohm, 100 kHz with its plates
set msw_w 2.0                            ;# RF bypass nfet: helps the pfet at the fast corners
set msp_w 4.0;  set msp_l 0.35           ;# bypass pfets, two fingers: low threshold, body on the tap

# Trim port that drives each bank bit (bit 0 is the smallest capacitor). The rows are drawn by
# bit and only the port labels follow this list, so it is the one place that sets the mapping.
set trim_port {0 trim0 1 trim1 2 trim2}

# Floorplan
set y_mb 4.0
set y_tail 33.5
set y_rf 67.55
set y_quad 83.9
set y_tank 94.5
set row_y {2 118.5 1 139.7 0 159.2}
set inv_x {2 -8.0 1 -5.5 0 -3.0}
set y_min 173.8
set y_mip 177.3
set y_top 183.8
set y_filt 10.0
set y_sw 6.0

# Grid and paint
proc ongrid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

# Contacts, drawn with the metal around them
proc mcon {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect mcon $x1 $y1 $x2 $y2
}

proc via1 {x y {w 0.26} {h 0.26} {gx 0.03} {gy 0.03}} {
    set x1 [expr {$x - $w / 2.0}]; set x2 [expr {$x + $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]; set y2 [expr {$y + $h / 2.0}]
    rect metal1 [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    rect metal2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

# Upper via with 0.05 um of the metal below and at least 0.5 um of the metal above
proc upper_via {cut below above x y w h} {
    set x1 [expr {$x - $w / 2.0}]; set x2 [expr {$x + $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]; set y2 [expr {$y + $h / 2.0}]
    set gx [expr {max(0.05, (0.5 - $w) / 2.0)}]
    set gy [expr {max(0.05, (0.5 - $h) / 2.0)}]
    rect $below [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $above [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    rect $cut $x1 $y1 $x2 $y2
}

proc via2 {x y {w 0.28} {h 0.28}} {
    upper_via via2 metal2 metal3 $x $y $w $h
}

proc via3 {x y {w 0.32} {h 0.32}} {
    upper_via via3 metal3 metal4 $x $y $w $h
}

# Stack from metal1 to metal3
proc via12 {x y {w 0.28} {h 0.28}} {
    via1 $x $y [expr {max($w, 0.26)}] [expr {max($h, 0.26)}]
    via2 $x $y $w $h
}

# Note a device that its generator did not draw in full
proc check_placed {name width height} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {($x2 - $x1) * 0.005 < $width - 0.01 || ($y2 - $y1) * 0.005 < $height - 0.01} {
        lappend ::missing $name
    }
}

# Kit devices
# The offsets are those of the kit's generators, which draw a transistor about its centre with
# a 0.17 um guard ring; they give the strips, gate contacts and ring of each device placed.
proc mos {name model w l nf cx cy {flavor ""}} {
    global dev
    if {$nf > 1 && $l < 0.29} {set pitch 0.48} else {set pitch [expr {$l + 0.29}]}
    set hx [expr {$nf * $pitch / 2.0 + 0.655}]
    if {$model eq "pfet"} {set ring 0.915; set pad 0.205} else {set ring 0.87; set pad 0.16}
    set hy [expr {$w / 2.0 + $ring}]
    box position [ongrid [expr {$cx - $hx + 0.085}]]um [ongrid [expr {$cy - $hy + 0.085}]]um
    set p [sky130::sky130_fd_pr__${model}_01v8${flavor}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    magic::gencell sky130::sky130_fd_pr__${model}_01v8${flavor} $name {*}$p
    check_placed $name [expr {2 * $hx}] [expr {2 * $hy}]
    set dev($name) [dict create cx $cx cy $cy w $w l $l nf $nf pitch $pitch hx $hx hy $hy pad $pad]
}

proc res {name l x0 y0} {
    global dev
    box position [ongrid $x0]um [ongrid $y0]um
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    dict set p guard 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$p
    check_placed $name 0.35 [expr {$l + 4.16}]
    set x [expr {$x0 + 0.175}]
    set dev($name) [list $x [expr {$y0 + 1.08}] $x [expr {$y0 + $l + 3.08}]]
}

proc cap {name s x0 y0 flip {h ""}} {
    global dev
    if {$h eq ""} {set h $s}
    box position [ongrid $x0]um [ongrid $y0]um
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $s
    dict set p l $h
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    check_placed $name [expr {$s + 1.86}] [expr {$h + 0.4}]
    if {$flip} {sideways}
    set width [expr {$s + 1.86}]
    if {$flip} {set left [expr {$x0 + 1.66}]} else {set left [expr {$x0 + 0.2}]}
    set dev($name) [dict create x0 $x0 y0 $y0 x1 [expr {$x0 + $width}] \
        y1 [expr {$y0 + $h + 0.4}] tx0 [expr {$left + 0.195}] tx1 [expr {$left + $s - 0.195}] \
        ty0 [expr {$y0 + 0.395}] ty1 [expr {$y0 + $h + 0.005}]]
}

# Serpentine resistor with both ends at its bottom corners
proc snake {name l nx x0 y0} {
    global dev
    box position [ongrid $x0]um [ongrid $y0]um
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    dict set p nx $nx
    dict set p snake 1
    dict set p guard 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$p
    set width [expr {0.83 * $nx - 0.48}]
    check_placed $name $width $l

    # Contact both ends, which the generator leaves on local interconnect
    set ends [list [expr {$x0 + 0.175}] [expr {$x0 + $width - 0.175}]]
    foreach x $ends {
        mcon [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y0 + 1.96}]
    }
    set dev($name) [list [lindex $ends 0] [expr {$y0 + 1.08}] [lindex $ends 1] [expr {$y0 + 1.08}]]
}

proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc strip_x {name k} {
    global dev
    dict with dev($name) {return [expr {$cx + ($k - $nf / 2.0) * $pitch}]}
}

proc finger_x {name j} {
    global dev
    dict with dev($name) {return [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]}
}

# Join every second source/drain strip (from strip first) to one metal2 bar
proc strap {name first y1 y2} {
    set nf [get $name nf]
    for {set k $first} {$k <= $nf} {incr k 2} {
        set x [strip_x $name $k]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    set last [expr {$nf - (($nf - $first) % 2)}]
    rect metal2 [expr {[strip_x $name $first] - 0.16}] $y1 [expr {[strip_x $name $last] + 0.16}] $y2
}

# Gate bars over the poly contacts, joined outside the ring on one side up to ytop
proc gates {name side {ytop ""}} {
    global dev
    dict with dev($name) {}
    set alternate [expr {$nf > 1 && $l < 0.29}]
    set top {}; set bottom {}
    for {set j 0} {$j < $nf} {incr j} {
        if {!$alternate || $j % 2 == 1} {lappend top [finger_x $name $j]}
        if {!$alternate || $j % 2 == 0} {lappend bottom [finger_x $name $j]}
    }
    set ya [expr {$cy + $w / 2.0 + $pad}]
    set yb [expr {$cy - $w / 2.0 - $pad}]
    set xj [expr {$cx + $side * ($hx + 0.45)}]
    foreach xs [list $top $bottom] y1 [list $ya $yb] y2 [list [expr {$ya + 0.23}] [expr {$yb - 0.23}]] {
        set x1 [expr {[lindex $xs 0] - 0.145}]
        set x2 [expr {[lindex $xs end] + 0.145}]
        if {$side < 0} {set x1 [expr {$xj - 0.15}]}
        if {$side > 0} {set x2 [expr {$xj + 0.15}]}
        rect metal1 $x1 $y1 $x2 $y2
    }
    if {$side != 0} {
        if {$ytop eq ""} {set ytop [expr {$ya + 0.23}]}
        rect metal1 [expr {$xj - 0.15}] [expr {$yb - 0.23}] [expr {$xj + 0.15}] $ytop
    }
    return $xj
}

# Contact the guard ring along its bottom (or top) side
proc tie {name {where bottom} {xhi ""}} {
    global dev
    dict with dev($name) {}
    if {$where eq "bottom"} {set y [expr {$cy - $hy}]} else {set y [expr {$cy + $hy - 0.17}]}
    mcon [expr {$cx - $hx + 0.4}] $y [expr {$cx + $hx - 0.4}] [expr {$y + 0.17}]
    set x1 [expr {$cx - $hx + 0.34}]
    set x2 [expr {$cx + $hx - 0.34}]
    if {$xhi ne ""} {set x2 $xhi}
    rect metal1 $x1 [expr {$y - 0.075}] $x2 [expr {$y + 0.245}]
    return [expr {$y + 0.085}]
}

# Join neighbouring guard rings in a row with local interconnect
proc bridge {names} {
    foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
        set cy [get $left cy]
        set x1 [expr {[get $left cx] + [get $left hx] - 0.1}]
        set x2 [expr {[get $right cx] - [get $right hx] + 0.1}]
        rect locali $x1 [expr {$cy - 0.3}] $x2 [expr {$cy + 0.3}]
    }
}

proc progress {text} {
    puts "miller_core: $text"
    flush stdout
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    label $name c $layer
    port make $index
}

# Start the top cell
# Remove the old GDS first, because Magic exits with status 0 even when this script stops on an
# error, and a stale file would then pass for a new one.
file delete build/gds/miller_core.gds
set missing {}
drc off
cellname rename (UNNAMED) miller_core
load miller_core
box 0 0 0 0

# Bias diode
progress "bias diode and tail"
mos MB nfet $mb_w $mb_l 1 0 $y_mb

# Tie the top gate contact to the drain strip
rect metal1 -0.145 [expr {$y_mb + 1.66}] 0.41 [expr {$y_mb + 1.89}]
rect metal1 0.18 [expr {$y_mb + 1.3}] 0.41 [expr {$y_mb + 1.89}]

# Source, ground and bias lines
via1 -0.295 [expr {$y_mb - 0.75}] 0.26 0.8
rect metal2 -12.4 [expr {$y_mb - 1.2}] 12.4 [expr {$y_mb - 0.3}]
rect metal2 -14.2 [expr {$y_mb + 0.3}] 14.2 [expr {$y_mb + 1.2}]

# Widen the unused bottom gate contact, which alone is under the minimum metal1 area
rect metal1 -0.3 [expr {$y_mb - 1.89}] 0.3 [expr {$y_mb - 1.66}]
set y [tie MB]
via1 0 $y
rect metal2 -0.2 [expr {$y - 0.16}] 0.2 [expr {$y_mb - 0.6}]

# Join ib to the diode's gate and drain; this is the only contact between them
via1 0.295 [expr {$y_mb + 0.75}] 0.26 0.7

# Place the tail
set cy $y_tail
set half [expr {$mt_w / 2.0}]
mos MT nfet $mt_w $mt_l $mt_nf 0 $cy
set y_src [expr {$cy - $half + 0.7}]
set y_drn [expr {$cy + $half - 0.7}]
strap MT 0 [expr {$y_src - 0.55}] [expr {$y_src + 0.55}]
strap MT 1 [expr {$y_drn - 0.55}] [expr {$y_drn + 0.55}]
gates MT 0

# Ground the ring and the source band
rect metal2 -12.3 [expr {$y_src - 0.55}] 12.3 [expr {$y_src + 0.55}]
set y [tie MT]
foreach s {-1 1} {
    set x [expr {$s * 4.0}]
    via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] $y_src
    via2 [expr {$s * 12}] $y_src
}
foreach x {-1.8 0 1.8} {
    via2 $x $y_drn 0.9 0.9
}

# Keep the gate via pads within the bar height, 0.145 um clear of the strip ends
set y_gate [expr {$cy + $half + 0.275}]
foreach j [list 1 [expr {$mt_nf - 2}]] {
    set x [finger_x MT $j]
    via1 $x $y_gate 0.26 0.26 0.03 0
    rect metal2 [expr {$x - 0.19}] [expr {$y_gate - 0.14}] [expr {$x + 0.19}] [expr {$y_gate + 0.14}]
    via2 $x $y_gate
}

# Run the tail, bias and ground straps
set x_ib [finger_x MT [expr {$mt_nf - 2}]]
foreach s {-1 1} {
    set x [expr {$s * $x_ib}]
    rect metal3 [expr {$x - 0.3}] [expr {$y_mb + 0.4}] [expr {$x + 0.3}] [expr {$y_gate + 0.275}]
    via2 $x [expr {$y_mb + 0.75}]
    set x [expr {$s * 12}]
    rect metal3 [expr {$x - 0.3}] -5.5 [expr {$x + 0.3}] [expr {$y_quad - 2.5}]
    via2 $x [expr {$y_mb - 0.75}]
}
foreach x {-1.8 0 1.8} {
    rect metal3 [expr {$x - 0.5}] [expr {$y_drn - 0.5}] [expr {$x + 0.5}] [expr {$y_rf - $mr_w / 2.0 + 2.0}]
}

# RF pair, ABBA
progress "RF pair and LO quad"
set cy $y_rf
set half [expr {$mr_w / 2.0}]
foreach {name cx drain} {MR1_0 -12 xa MR2_0 -4 xb MR2_1 4 xb MR1_1 12 xa} {
    mos $name nfet $mr_w $lmin $mr_nf $cx $cy
    strap $name 0 [expr {$cy - $half + 0.9}] [expr {$cy - $half + 2.2}]
    if {$drain eq "xa"} {
        strap $name 1 [expr {$cy - 0.65}] [expr {$cy + 0.65}]
        set yg [expr {$cy + $half + 1.45}]
    } else {
        strap $name 1 [expr {$cy + $half - 2.2}] [expr {$cy + $half - 0.9}]
        set yg [expr {$cy + $half + 2.25}]
    }
    set xj [gates $name [expr {$cx < 0 ? -1 : 1}] [expr {$yg + 0.16}]]
    via1 $xj $yg
}
set x_src [expr {[strip_x MR1_0 0] - 0.16}]
set x_xa [expr {[strip_x MR1_0 1] - 0.16}]
rect metal2 $x_src [expr {$cy - $half + 0.9}] [expr {-$x_src}] [expr {$cy - $half + 2.2}]
rect metal2 $x_xa [expr {$cy - 0.65}] [expr {-$x_xa}] [expr {$cy + 0.65}]
rect metal2 -8.7 [expr {$cy + $half - 2.2}] 8.7 [expr {$cy + $half - 0.9}]
rect metal2 -19.6 [expr {$cy + $half + 1.25}] 14.6 [expr {$cy + $half + 1.65}]
rect metal2 -14.6 [expr {$cy + $half + 2.05}] 19.6 [expr {$cy + $half + 2.45}]
foreach x {-1.8 0 1.8} {
    via2 $x [expr {$cy - $half + 1.55}] 0.9 0.9
}
bridge {MR1_0 MR2_0 MR2_1 MR1_1}
foreach name {MR1_0 MR1_1} {
    set x [get $name cx]
    set y [tie $name]
    via1 $x $y
    via2 $x $y
}

# LO quad, gates lgp outside and lgn inside
set cy $y_quad
set half [expr {$mq_w / 2.0}]
foreach {name cx drain} {MQ1 -12 outp MQ2 -4 outn MQ4 4 outp MQ3 12 outn} {
    mos $name nfet $mq_w $lmin $mq_nf $cx $cy
    strap $name 0 [expr {$cy - $half + 0.15}] [expr {$cy - $half + 1.15}]
    if {$drain eq "outp"} {
        strap $name 1 [expr {$cy + $half - 1.15}] [expr {$cy + $half - 0.15}]
    } else {
        strap $name 1 [expr {$cy - 0.5}] [expr {$cy + 0.5}]
    }
    if {abs($cx) > 8} {set yg [expr {$cy + $half + 1.47}]} else {set yg [expr {$cy + $half + 2.27}]}
    set xj [gates $name [expr {$cx < 0 ? -1 : 1}] [expr {$yg + 0.16}]]
    via1 $xj $yg
}
set x_src [expr {[strip_x MQ1 0] - 0.16}]
set x_out [expr {[strip_x MQ1 1] - 0.16}]
rect metal2 $x_src [expr {$cy - $half + 0.15}] [expr {[strip_x MQ2 $mq_nf] + 0.16}] [expr {$cy - $half + 1.15}]
rect metal2 [expr {[strip_x MQ4 0] - 0.16}] [expr {$cy - $half + 0.15}] [expr {-$x_src}] [expr {$cy - $half + 1.15}]
rect metal2 $x_out [expr {$cy + $half - 1.15}] [expr {[strip_x MQ4 [expr {$mq_nf - 1}]] + 0.16}] [expr {$cy + $half - 0.15}]
rect metal2 [expr {-[strip_x MQ4 [expr {$mq_nf - 1}]] - 0.16}] [expr {$cy - 0.5}] [expr {-$x_out}] [expr {$cy + 0.5}]
rect metal2 -24.4 [expr {$cy + $half + 1.27}] 14.8 [expr {$cy + $half + 1.67}]
rect metal2 -14.8 [expr {$cy + $half + 2.07}] 24.4 [expr {$cy + $half + 2.47}]
bridge {MQ1 MQ2 MQ4 MQ3}
foreach name {MQ1 MQ3} {
    set x [get $name cx]
    set y [tie $name]
    via1 $x $y
    via2 $x $y
}

# Join the quad sources to the RF drains
set y_qs [expr {$y_quad - $half + 0.65}]
set y_xb [expr {$y_rf + $mr_w / 2.0 - 1.55}]
rect metal3 -8.6 [expr {$y_rf - 0.3}] -7.4 [expr {$y_qs + 0.35}]
via2 -8.0 $y_rf 1.0 0.9
via2 -8.0 $y_qs 1.0 0.7
rect metal3 7.4 [expr {$y_xb - 0.3}] 8.6 [expr {$y_qs + 0.35}]
via2 8.0 $y_xb 1.0 0.9
via2 8.0 $y_qs 1.0 0.7

# Bring the tank outputs up to metal4
set y_outp [expr {$y_quad + $half - 0.65}]
rect metal3 -13.1 [expr {$y_outp - 0.45}] -11.9 [expr {$y_tank - 1.4}]
via2 -12.5 $y_outp 1.0 0.7
rect metal3 11.9 [expr {$y_quad - 0.3}] 13.1 [expr {$y_tank - 1.4}]
via2 12.5 $y_quad 1.0 0.7
via3 -12.5 [expr {$y_tank - 1.9}] 1.0 1.0
via3 12.5 [expr {$y_tank - 1.9}] 1.0 1.0

# Tank capacitors
progress "tank and trim bank"
cap CT $c_tank -7.225 $y_tank 0
cap CFP $c_fb [expr {-9.0 - $c_fb - 1.86}] $y_tank 1
cap CFN $c_fb 9.0 $y_tank 0
rect metal4 -9.5 [expr {$y_tank + 5.0}] -6.7 [expr {$y_tank + 8.0}]
rect metal4 [expr {[get CT x1] - 0.225}] [expr {$y_tank + 5.0}] 9.5 [expr {$y_tank + 8.0}]

# Feedback to the RF gates
set y_rfp [expr {$y_rf + $mr_w / 2.0 + 1.45}]
set y_rfn [expr {$y_rf + $mr_w / 2.0 + 2.25}]
rect metal3 -18.3 [expr {$y_rfp - 0.35}] -17.7 [expr {$y_tank + 0.1}]
via2 -18.0 $y_rfp
rect metal3 17.7 [expr {$y_rfn - 0.35}] 18.3 [expr {$y_tank + 0.1}]
via2 18.0 $y_rfn

# Trim rows
set top_y 0
foreach k {2 1 0} {
    set s [dict get $c_bit $k]
    set y0 [dict get $row_y $k]
    set yc [expr {$y0 + ($s + 0.4) / 2.0}]
    set w [dict get $ms_w $k]
    set nf [dict get $ms_nf $k]
    set top_y [expr {$y0 + $s + 0.4}]

    # Bank capacitors and switch
    cap CBP$k $s [expr {-9.0 - $s - 1.86}] $y0 1
    cap CBN$k $s 9.0 $y0 0
    mos MS$k nfet $w $lmin $nf 0 $yc
    set ysp [expr {$yc - $w / 4.0 - 0.1}]
    set ysn [expr {$yc + $w / 4.0 + 0.1}]
    set band [expr {$w / 2.0 - 0.55}]
    strap MS$k 0 [expr {$ysp - $band / 2.0}] [expr {$ysp + $band / 2.0}]
    strap MS$k 1 [expr {$ysn - $band / 2.0}] [expr {$ysn + $band / 2.0}]
    rect metal2 -8.8 [expr {$ysp - 0.25}] 0 [expr {$ysp + 0.25}]
    rect metal2 0 [expr {$ysn - 0.25}] 8.8 [expr {$ysn + 0.25}]

    # Meet the bottom plates well inside their height, because a switch can be taller than its capacitors
    set ypp [expr {min(max($ysp, $y0 + 0.6), $top_y - 0.6)}]
    set ypn [expr {min(max($ysn, $y0 + 0.6), $top_y - 0.6)}]
    rect metal2 -8.8 $ysp -8.36 $ypp
    rect metal2 8.36 $ysn 8.8 $ypn
    via2 -8.61 $ypp
    rect metal3 -9.1 [expr {$ypp - 0.25}] -8.36 [expr {$ypp + 0.25}]
    via2 8.61 $ypn
    rect metal3 8.36 [expr {$ypn - 0.25}] 9.1 [expr {$ypn + 0.25}]

    # Switch gate from its inverter
    set xj [gates MS$k -1]
    set xe [expr {[dict get $inv_x $k] + 1.1}]
    rect metal1 $xe [expr {$yc - 0.15}] $xj [expr {$yc + 0.15}]
    via12 $xe $yc
    rect metal3 [expr {$xe - 0.25}] $yc [expr {$xe + 0.25}] [expr {$y_min + 1.8}]

    # Switch ring to the ground lane
    set y [tie MS$k bottom 3.8]
    via12 3.5 $y
    if {$k == 2} {set y_lane [expr {$y - 0.3}]}

    # Switch node resistors beside the bank, trim end up
    # Start them 14 um above the bit 2 row, so the bit 0 switch node stays below their top ends.
    set x [expr {-24.0 - (2 - $k) * 2.0}]
    set y_res [expr {[dict get $row_y 2] + 14.0}]
    res RSP$k $r_sw [expr {$x - 0.175}] $y_res
    res RSN$k $r_sw [expr {-$x - 0.175}] $y_res
    lassign $dev(RSP$k) x ybot x ytop
    foreach name [list RSP$k RSN$k] plate [list CBP$k CBN$k] side {-1 1} {
        set xs [expr {$side * abs($x)}]
        set xp [expr {$side < 0 ? [get $plate x0] + 1.0 : [get $plate x1] - 1.0}]
        via12 $xs $ytop 0.28 0.6
        rect metal3 [expr {$xs - 0.25}] $ytop [expr {$xs + 0.25}] [expr {$y_top - 3.0 + $k * 0.8 + 0.2}]

        # Reach the switch node at the row centre
        via1 $xs $ybot 0.26 0.6
        set ys $yc
        via2 $xs $ybot 0.28 0.6
        rect metal3 [expr {$xs - 0.25}] $ybot [expr {$xs + 0.25}] [expr {$ys + 0.25 * ($ys > $ybot ? 1 : -1)}]
        via2 $xs $ys
        rect metal2 $xs [expr {$ys - 0.2}] $xp [expr {$ys + 0.2}]
        via2 $xp $ys
    }
}

# Ground lane for the switch rings
rect metal3 3.2 $y_lane 3.8 [expr {$y_min - 2.0}]
via2 3.5 [expr {$y_min - 2.25}]

# Tank buses on metal4
rect metal4 -14.0 [expr {$y_tank - 2.5}] -11.0 [expr {$top_y - 0.6}]
rect metal4 11.0 [expr {$y_tank - 2.5}] 14.0 [expr {$top_y - 0.6}]

# Trim inverters
foreach k {2 1 0} {
    set xi [dict get $inv_x $k]
    mos MIN$k nfet $min_w $lmin 1 $xi $y_min
    mos MIP$k pfet $mip_w $lmin 1 $xi $y_mip

    # Inputs
    rect metal1 [expr {$xi - 0.3}] [expr {$y_min - 0.64}] [expr {$xi + 0.3}] [expr {$y_min - 0.41}]
    rect metal1 [expr {$xi - 0.3}] [expr {$y_mip + 0.705}] [expr {$xi + 0.3}] [expr {$y_mip + 0.935}]
    rect metal1 [expr {$xi - 0.145}] [expr {$y_min + 0.41}] [expr {$xi + 0.145}] [expr {$y_mip - 0.705}]
    via1 $xi [expr {$y_min + 1.6}] 0.26 0.26 0.03 0.03
    via2 $xi [expr {$y_min + 1.6}]
    rect metal3 [expr {$xi - 0.25}] [expr {$y_min + 1.6}] [expr {$xi + 0.25}] [expr {$y_top - 3.0 + $k * 0.8 + 0.2}]
    via2 $xi [expr {$y_top - 3.0 + $k * 0.8}]

    # Outputs
    set xe [expr {$xi + 1.1}]
    rect metal1 [expr {$xi + 0.105}] [expr {$y_min - 0.1}] [expr {$xe + 0.15}] [expr {$y_min + 0.1}]
    rect metal1 [expr {$xi + 0.105}] [expr {$y_mip - 0.1}] [expr {$xe + 0.15}] [expr {$y_mip + 0.1}]
    rect metal1 [expr {$xe - 0.15}] [expr {$y_min - 0.1}] [expr {$xe + 0.15}] [expr {$y_mip + 0.1}]
    via12 $xe [expr {$y_min + 1.8}]

    # Supplies
    via1 [expr {$xi - 0.22}] $y_min 0.26 0.3
    set y [tie MIN$k]
    via1 $xi $y
    rect metal2 [expr {$xi - 0.42}] [expr {$y_min - 2.5}] [expr {$xi + 0.2}] [expr {$y_min + 0.2}]
    via1 [expr {$xi - 0.22}] [expr {$y_mip + 0.2}] 0.26 0.5
    set y [tie MIP$k top]
    via1 [expr {$xi - 0.22}] $y
    rect metal2 [expr {$xi - 0.42}] [expr {$y_mip - 0.1}] [expr {$xi - 0.02}] [expr {$y_top - 3.7}]
}

# Merge the pull-up wells, which sit closer than the well spacing
set x1 [expr {[dict get $inv_x 2] - 1.055}]
set x2 [expr {[dict get $inv_x 0] + 1.055}]
rect nwell $x1 [expr {$y_mip - 1.595}] $x2 [expr {$y_mip + 1.595}]

# Trim, ground and supply lines along the top
rect metal2 -50.0 [expr {$y_min - 2.5}] 50.0 [expr {$y_min - 2.0}]
rect metal2 -53.0 [expr {$y_top - 4.2}] 53.0 [expr {$y_top - 3.7}]
foreach k {0 1 2} {
    set y [expr {$y_top - 3.0 + $k * 0.8}]
    set x [expr {24.0 + (2 - $k) * 2.0}]
    rect metal2 [expr {-$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    via2 -$x $y
    via2 $x $y
}

# Edge rails
foreach s {-1 1} {
    rect metal3 [expr {$s * 48}] -5.5 [expr {$s * 50}] $y_top
    rect metal3 [expr {$s * 51}] -5.5 [expr {$s * 53}] $y_top
    via2 [expr {$s * 49}] [expr {$y_min - 2.25}] 1.0 0.28
    via2 [expr {$s * 52}] [expr {$y_top - 3.95}] 1.0 0.28
}
rect metal3 -50 -5.5 50 -3.5

# Bias network
progress "bias network"
set y_lgp [expr {$y_quad + $mq_w / 2.0 + 1.47}]
set y_lgn [expr {$y_quad + $mq_w / 2.0 + 2.27}]
cap CLP $c_lo -40.0 [expr {$y_lgp - 13.47}] 1
cap CLN $c_lo 24.37 [expr {$y_lgp - 13.47}] 0
via2 -24.2 $y_lgp
rect metal3 -24.6 [expr {$y_lgp - 0.47}] -23.9 [expr {$y_lgp + 0.43}]
via2 24.2 $y_lgn
rect metal3 23.9 [expr {$y_lgn - 0.47}] 24.6 [expr {$y_lgn + 0.43}]

res RLP $r_bias -21.5 25.0
res RFP $r_bias -19.5 17.0
res RLN $r_bias 21.15 25.0
res RFN $r_bias 19.15 17.0
foreach {name ytop yline} [list RLP [expr {$y_lgp + 0.2}] -2.2 RFP [expr {$y_rfp + 0.2}] -0.2 \
        RLN [expr {$y_lgn + 0.2}] -2.2 RFN [expr {$y_rfn + 0.2}] -0.2] {
    lassign $dev($name) xb yb xa ya
    via1 $xa $ya 0.26 0.6
    rect metal2 [expr {$xa - 0.2}] [expr {$ya - 0.3}] [expr {$xa + 0.2}] $ytop
    via12 $xb $yb 0.28 0.6
    rect metal3 [expr {$xb - 0.3}] [expr {$yline - 0.25}] [expr {$xb + 0.3}] $yb
    via2 $xb $yline
}

# Bias divider
res RD2 $r_d2 -46.0 0.0
res RD1 $r_d1 -46.0 18.0
res RD3 $r_d3 45.65 0.5
lassign $dev(RD2) x y2b x y2t
lassign $dev(RD1) x y1b x y1t
rect metal1 -45.95 $y2t -45.7 $y1b
via1 $x $y2b 0.26 0.6
rect metal2 [expr {$x - 0.2}] -1.4 [expr {$x + 0.2}] [expr {$y2b + 0.3}]
via1 $x $y1t 0.26 0.6
rect metal2 -53.0 [expr {$y1t - 0.2}] [expr {$x + 0.2}] [expr {$y1t + 0.2}]
via2 -52.0 $y1t 1.0 0.28
lassign $dev(RD3) x y3b x y3t
via12 $x $y3b 0.28 0.6
rect metal3 [expr {$x - 0.3}] -4.0 [expr {$x + 0.3}] $y3b
via1 $x $y3t 0.26 0.6
rect metal2 44.4 [expr {$y3t - 0.2}] [expr {$x + 0.2}] [expr {$y3t + 0.2}]
rect metal2 44.4 -1.4 44.8 [expr {$y3t + 0.2}]

# Bias filters
# Each filter resistor lies under its two plates, whose bottom plates meet the ground rail.
progress "bias filters"
set w_snake [expr {0.83 * $r_filt_nx - 0.48}]
set y_cap2 [expr {$y_filt + $c_filt_l + 1.8}]
foreach s {-1 1} name {RFL RFR} c1 {CFL1 CFR1} c2 {CFL2 CFR2} yline {-2.2 -0.2} {
    set x_cap [expr {$s < 0 ? -48.0 : 48.0 - $c_filt_w - 1.86}]
    cap $c1 $c_filt_w $x_cap $y_filt [expr {$s < 0}] $c_filt_l
    cap $c2 $c_filt_w $x_cap $y_cap2 [expr {$s < 0}] $c_filt_l
    set x0 [expr {$s < 0 ? -43.4 : 43.4 - $w_snake}]
    snake $name $r_filt_l $r_filt_nx $x0 [expr {$y_filt + 2.0}]

    # Join the top plates on a metal4 strap beside them
    set xr [expr {$s * 26.0}]
    foreach c [list $c1 $c2] {
        set yc [expr {([get $c ty0] + [get $c ty1]) / 2.0}]
        set xt [expr {$s < 0 ? [get $c tx1] - 0.5 : [get $c tx0] + 0.5}]
        rect metal4 $xt [expr {$yc - 1.2}] [expr {$xr - $s * 0.5}] [expr {$yc + 1.2}]
    }
    set y_via3 [expr {([get $c1 ty0] + [get $c1 ty1]) / 2.0}]
    set y_top4 [expr {([get $c2 ty0] + [get $c2 ty1]) / 2.0 + 1.2}]
    rect metal4 [expr {$xr - 0.5}] [expr {$y_via3 - 1.2}] [expr {$xr + 0.5}] $y_top4

    # Take the filtered node down to its bias line
    via3 $xr $y_via3
    rect metal3 [expr {$xr - 0.3}] [expr {$yline - 0.25}] [expr {$xr + 0.3}] [expr {$y_via3 + 0.25}]
    via2 $xr $yline

    # Label the filtered node, which the start-up bench reads by name
    box values [ongrid [expr {$xr - 0.3}]]um 1.0um [ongrid [expr {$xr + 0.3}]]um 2.0um
    label [expr {$s < 0 ? "flt_lo" : "flt_rf"}] c metal3

    # Join the inner resistor end
    lassign $dev($name) xl yl xh yh
    set xi [expr {$s < 0 ? $xh : $xl}]
    via1 $xi $yl 0.26 0.6
    rect metal2 [expr {min($xi, $xr) - 0.2}] [expr {$yl - 0.18}] [expr {max($xi, $xr) + 0.2}] [expr {$yl + 0.18}]
    via2 $xr $yl
}

# Join the outer end of RFL to the tap between RD2 and RD1
lassign $dev(RFL) x_tap_lo y_end
rect metal1 [expr {$x_tap_lo - 0.145}] [expr {$y_end - 0.94}] [expr {$x_tap_lo + 0.145}] 15.9
rect metal1 -45.95 15.5 [expr {$x_tap_lo + 0.145}] 15.9

# Join the outer end of RFR to the tap from RD3
lassign $dev(RFR) x y x_tap_rf y_end
via1 $x_tap_rf $y_end 0.26 0.6
rect metal2 [expr {$x_tap_rf - 0.2}] [expr {$y_end - 0.18}] 44.8 [expr {$y_end + 0.18}]

# Label the taps, which the milcore bench reads beside the filtered nodes
box values -45.95um 15.5um -45.7um 15.9um
label vblo c metal1
box values 44.4um 20.0um 44.8um 21.0um
label vbrf c metal2

# Place the precharge inverter
set x_inv -40.5
set y_inn [expr {$y_sw - 3.5}]
mos MINC nfet $min_w $lmin 1 $x_inv $y_inn
mos MIPC pfet $mip_w $lmin 1 $x_inv $y_sw

# Join its gates and take pchg from the line below
rect metal1 [expr {$x_inv - 0.3}] [expr {$y_inn - 0.64}] [expr {$x_inv + 0.3}] [expr {$y_inn - 0.41}]
rect metal1 [expr {$x_inv - 0.3}] [expr {$y_sw + 0.705}] [expr {$x_inv + 0.3}] [expr {$y_sw + 0.935}]
rect metal1 [expr {$x_inv - 0.145}] [expr {$y_inn + 0.41}] [expr {$x_inv + 0.145}] [expr {$y_sw - 0.705}]
rect metal1 -42.65 3.95 [expr {$x_inv + 0.145}] 4.25
rect metal1 -42.65 -3.45 -42.35 4.25
via1 -42.5 -3.2

# Take pchgb down to its line
set xe [expr {$x_inv + 1.1}]
rect metal1 [expr {$x_inv + 0.105}] [expr {$y_inn - 0.1}] [expr {$xe + 0.15}] [expr {$y_inn + 0.1}]
rect metal1 [expr {$x_inv + 0.105}] [expr {$y_sw - 0.1}] [expr {$xe + 0.15}] [expr {$y_sw + 0.1}]
rect metal1 [expr {$xe - 0.15}] -4.45 [expr {$xe + 0.15}] [expr {$y_sw + 0.1}]
via1 $xe -4.2

# Tie the inverter to the ground rail and the supply rail
via1 [expr {$x_inv - 0.22}] $y_inn 0.26 0.3
set y [tie MINC]
via1 $x_inv $y
rect metal2 [expr {$x_inv - 0.42}] [expr {$y - 0.16}] [expr {$x_inv + 0.2}] [expr {$y_inn + 0.2}]
rect metal2 -49.2 [expr {$y_inn - 0.2}] [expr {$x_inv - 0.42}] [expr {$y_inn + 0.2}]
via2 -49.0 $y_inn
via1 [expr {$x_inv - 0.22}] [expr {$y_sw + 0.2}] 0.26 0.5
set y [tie MIPC top]
via1 [expr {$x_inv - 0.22}] $y
rect metal2 [expr {$x_inv - 0.42}] [expr {$y_sw - 0.1}] [expr {$x_inv - 0.02}] 8.6
rect metal2 -52.2 8.2 [expr {$x_inv - 0.02}] 8.6
via2 -52.0 8.4

# Place the bypass pfets, each in a well of its own tied to its tap
set y_band [expr {$y_sw - $msp_w / 2.0}]
foreach name {MSL MSRP} cx {-36.0 40.5} {
    mos $name pfet $msp_w $msp_l 2 $cx $y_sw _lvt
    gates $name 0
    strap $name 0 [expr {$y_band + 0.4}] [expr {$y_band + 1.4}]
    strap $name 1 [expr {$y_band + 2.6}] [expr {$y_band + 3.6}]
    rect metal2 [expr {$cx - 0.16}] [expr {$y_band + 2.6}] [expr {$cx + 0.16}] 9.5
    set y [tie $name top]
    via1 $cx $y
}

# Join MSL's gate to pchgb, its drains to flt_lo and its source to the quad tap
set y_gate [expr {$y_sw - $msp_w / 2.0 - 0.205}]
rect metal1 [expr {$xe - 0.15}] [expr {$y_gate - 0.23}] [expr {[finger_x MSL 1] + 0.145}] $y_gate
rect metal2 [expr {[strip_x MSL 2] + 0.16}] [expr {$y_band + 0.7}] -25.75 [expr {$y_band + 1.1}]
via2 -26.0 [expr {$y_band + 0.9}]
rect metal2 -43.425 9.1 -35.84 9.5
rect metal2 -43.425 9.1 -43.025 14.85
via1 $x_tap_lo 14.7

# Place the RF bypass nfet beside MSRP
set y_swn [expr {$y_sw - 1.0}]
mos MSRN nfet $msw_w $lmin 1 36.5 $y_swn
rect metal1 36.2 [expr {$y_swn + $msw_w / 2.0 + 0.16}] 36.8 [expr {$y_swn + $msw_w / 2.0 + 0.39}]
via1 36.28 [expr {$y_swn - 0.1}] 0.26 0.3
via1 36.72 [expr {$y_swn + 0.6}] 0.26 0.3
rect metal2 36.52 [expr {$y_swn + 0.45}] 36.92 9.5

# Join the RF bypass to flt_rf and to the RF tap
rect metal2 25.75 [expr {$y_band + 0.7}] [expr {[strip_x MSRP 0] - 0.16}] [expr {$y_band + 1.1}]
via2 26.0 [expr {$y_band + 0.9}]
rect metal2 36.52 9.1 44.8 9.5

# Take the RF bypass gates to pchg and pchgb
rect metal1 36.355 -3.45 36.645 [expr {$y_swn - $msw_w / 2.0 - 0.16}]
via1 36.5 -3.2
rect metal1 40.355 -4.45 40.645 [expr {$y_sw - $msp_w / 2.0 - 0.205}]
via1 40.5 -4.2

# Tie MSRN to the ground plate above it
set y [tie MSRN top]
rect metal1 34.75 [expr {$y - 0.16}] 36.0 [expr {$y + 0.16}]
via12 35.0 $y
rect metal3 34.75 [expr {$y - 0.25}] 35.25 [expr {$y_filt + 0.05}]

# Bias and precharge lines along the bottom
rect metal2 -42.65 -3.4 36.65 -3.0
rect metal2 -39.55 -4.4 40.65 -4.0
rect metal2 -26.3 -2.4 21.625 -2.0
rect metal2 -46.1 -1.4 44.8 -1.0
rect metal2 -19.625 -0.4 26.3 0.0

# Ports
pin vdd 1 metal3 -53.0 0.0 -51.0 2.0
pin vss 2 metal3 -50.0 -5.5 -48.0 -3.5
pin lop 3 metal4 [get CLP tx0] [get CLP ty0] [get CLP tx1] [get CLP ty1]
pin lon 4 metal4 [get CLN tx0] [get CLN ty0] [get CLN tx1] [get CLN ty1]
pin outp 5 metal4 -14.0 [expr {$y_tank - 2.5}] -11.0 [expr {$y_tank - 1.0}]
pin outn 6 metal4 11.0 [expr {$y_tank - 2.5}] 14.0 [expr {$y_tank - 1.0}]
foreach k {2 1 0} {
    set y [expr {$y_top - 3.0 + $k * 0.8}]
    set name [dict get $trim_port $k]
    pin $name [dict get {trim2 7 trim1 8 trim0 9} $name] metal2 -23.0 [expr {$y - 0.2}] -22.0 [expr {$y + 0.2}]
}
pin pchg 11 metal2 -1.0 -3.4 1.0 -3.0
pin ib 10 metal3 [expr {-$x_ib - 0.3}] [expr {$y_mb + 0.4}] [expr {-$x_ib + 0.3}] [expr {$y_mb + 1.1}]

# Stop if a generator failed to draw its device
if {[llength $missing] > 0} {
    puts stderr "miller_core: devices not drawn: $missing"
    exit 1
}

# Write the GDS
progress "writing build/gds/miller_core.gds"
file mkdir build/gds
gds write build/gds/miller_core.gds
quit -noprompt
