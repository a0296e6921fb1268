drc off
snap internal
cellname rename (UNNAMED) tank_bank

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_at {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc device {name generator args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    return $def
}

proc place {def x y {orient 0}} {
    box 0 0 0 0
    getcell $def $orient child 0 0 parent ${x}um ${y}um
}

# Contacts are painted at their minimum area, which Magic fills with cuts, and
# the metals above and below are grown past them.
proc contact {type lower upper x y half grow} {
    rect $lower [expr {$x-$half-$grow}] [expr {$y-$half-$grow}] [expr {$x+$half+$grow}] [expr {$y+$half+$grow}]
    rect $upper [expr {$x-$half-$grow}] [expr {$y-$half-$grow}] [expr {$x+$half+$grow}] [expr {$y+$half+$grow}]
    rect $type [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}
# Metal1 grows only along y at via1, to keep 0.14 um to the next source or drain strip.
proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.19}] [expr {$x+0.13}] [expr {$y+0.19}]
    rect metal2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} { contact via2 metal2 metal3 $x $y 0.15 0.07 }
proc via3 {x y} { contact via3 metal3 metal4 $x $y 0.17 0.07 }
proc stack13 {x y} {
    via1 $x $y
    via2 $x $y
}
# Metal3 wires get square ends, so that corners keep their width.
proc hwire {layer x1 x2 y w} {
    set e [expr {$layer eq "metal3" ? $w/2.0 : 0}]
    rect $layer [expr {min($x1,$x2)-$e}] [expr {$y-$w/2.0}] [expr {max($x1,$x2)+$e}] [expr {$y+$w/2.0}]
}
proc vwire {layer x y1 y2 w} {
    set e [expr {$layer eq "metal3" ? $w/2.0 : 0}]
    rect $layer [expr {$x-$w/2.0}] [expr {min($y1,$y2)-$e}] [expr {$x+$w/2.0}] [expr {max($y1,$y2)+$e}]
}

# Resistors longer than a strip are drawn as the generator's snakes of nx
# strips. Magic extracts a snake 4.16 um shorter than its strips' sum and
# 0.13 um longer for each bend, so the strip length makes up for both. An odd
# nx puts one end at the bottom left and the other at the top right.
proc snake {name total nx} {
    set strip [expr {round(100.0*($total + 4.16 - ($nx-1)*0.13)/$nx)/100.0}]
    set ::snake_strip($name) $strip
    set ::snake_nx($name) $nx
    return [device $name sky130_fd_pr__res_high_po_0p35 l $strip nx $nx snake 1]
}

# End of a snake placed at (x, y) with its bottom at ybot: bottom or top, and
# mirrored left to right with flip.
proc snake_end {name x ybot end {flip 0}} {
    set dx [expr {0.415*($::snake_nx($name)-1)}]
    if {$flip} { set dx [expr {-$dx}] }
    if {$end eq "bottom"} {
        return [list [expr {$x-$dx}] [expr {$ybot+1.855}]]
    }
    return [list [expr {$x+$dx}] [expr {$ybot+0.775+$::snake_strip($name)-1.08}]]
}
proc snake_y {name ybot} { return [expr {$ybot + 0.775 + $::snake_strip($name)/2.0}] }

# A snake end's local interconnect pad, taken up to metal1 and on to metal2 or metal3.
proc snake_pad {xy {to metal3}} {
    lassign $xy x y
    rect metal1 [expr {$x-0.145}] [expr {$y-1.0}] [expr {$x+0.145}] [expr {$y+1.0}]
    rect viali [expr {$x-0.085}] [expr {$y-0.85}] [expr {$x+0.085}] [expr {$y+0.85}]
    if {$to eq "metal2"} { via1 $x $y }
    if {$to eq "metal3"} { stack13 $x $y }
}

# Metal1 over a stretch of a guard ring's local interconnect, with its contacts.
proc ring_h {x1 x2 y} {
    rect metal1 $x1 [expr {$y-0.145}] $x2 [expr {$y+0.145}]
    rect viali [expr {$x1+0.1}] [expr {$y-0.085}] [expr {$x2-0.1}] [expr {$y+0.085}]
}
proc ring_v {x y1 y2} {
    rect metal1 [expr {$x-0.145}] $y1 [expr {$x+0.145}] $y2
    rect viali [expr {$x-0.085}] [expr {$y1+0.1}] [expr {$x+0.085}] [expr {$y2-0.1}]
}

# MOS strips and gate pads of a generator device at (x, y): finger pitch is l + 0.29.
proc strip_x {x nf l i} { return [expr {$x + ($i - $nf/2.0)*($l + 0.29)}] }
proc gate_bar {x y nf l w side} {
    set p [expr {$l + 0.29}]
    set x1 [expr {$x - $nf*$p/2.0 + 0.165}]
    set x2 [expr {$x + $nf*$p/2.0 - 0.165}]
    if {$side eq "top"} {
        rect metal1 $x1 [expr {$y+$w/2.0+0.16}] $x2 [expr {$y+$w/2.0+0.5}]
        return [expr {$y+$w/2.0+0.33}]
    }
    rect metal1 $x1 [expr {$y-$w/2.0-0.5}] $x2 [expr {$y-$w/2.0-0.16}]
    return [expr {$y-$w/2.0-0.33}]
}

# SIZES
# The unit and fixed capacitor sizes must equal spice/tank_bank.spice.
set unit_w 7.38
set fixed_w 11.85
set switch_w {13.5 9.0 10.8 12.0}
set switch_nf {1 3 5 9}
set switch_y {-19.5 -4.0 11.0 27.5}
set gate_x {-1.2 -0.4 0.4 1.2}

set unit [device unit sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_w]
set fixed [device fixed sky130_fd_pr__cap_mim_m3_1 w $fixed_w l $fixed_w]
for {set k 0} {$k < 4} {incr k} {
    set switch($k) [device switch$k sky130_fd_pr__nfet_01v8 w [lindex $switch_w $k] l 0.15 nf [lindex $switch_nf $k]]
}
set logic_n [device logic_n sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1]
set logic_p [device logic_p sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1]
set decap_off [device decap_off sky130_fd_pr__nfet_01v8 w 5 l 4 nf 2]
set bias_res [device bias_res sky130_fd_pr__res_high_po_0p35 l 19]
set string_top [device string_top sky130_fd_pr__res_high_po_0p35 l 15.9]
set string_bottom [device string_bottom sky130_fd_pr__res_high_po_0p35 l 17.3]
set string_long [snake string_long 214 5]
set string_mid [snake string_mid 81.5 3]

# varactor slices, coupling capacitors and gate resistors
set coupling(1) [device coupling1 sky130_fd_pr__cap_mim_m3_1 w 23 l 23]
set coupling(2) [device coupling2 sky130_fd_pr__cap_mim_m3_1 w 13.2 l 13.2]
set coupling(3) [device coupling3 sky130_fd_pr__cap_mim_m3_1 w 26.8 l 26.8]
set slice(1) [device slice1 sky130_fd_pr__nfet_01v8 w 10 l 0.5 nf 2]
set slice(2) $slice(1)
set slice(3) [device slice3 sky130_fd_pr__nfet_01v8 w 10 l 0.5 nf 6]
set gate_res(1) [snake gate_res1 910 9]
set gate_res(2) [snake gate_res2 2730 25]
set gate_res(3) [snake gate_res3 3640 33]

# gate bias generator
set ref_diode [device ref_diode sky130_fd_pr__nfet_01v8 w 8 l 10 nf 1]
set ref_half [device ref_half sky130_fd_pr__nfet_01v8 w 8 l 10 nf 4]
set mirror [device mirror sky130_fd_pr__pfet_01v8 w 20 l 4 nf 2]
set source [device source sky130_fd_pr__pfet_01v8 w 20 l 4 nf 4]
set start [device start sky130_fd_pr__pfet_01v8 w 0.42 l 4 nf 1]
set mirror_cap [device mirror_cap sky130_fd_pr__pfet_01v8 w 10 l 5 nf 2]
set clamp [device clamp sky130_fd_pr__pfet_01v8 w 4 l 0.5 nf 1]
set replica [device replica sky130_fd_pr__nfet_01v8 w 10 l 0.5 nf 1]
set bias_cap [device bias_cap sky130_fd_pr__nfet_01v8 w 10 l 5 nf 4]
set well_cap [device well_cap sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set ref_res [snake ref_res 150 3]
set step(1) [snake step1 350 7]
set step(2) [snake step2 245 5]
set step(3) [snake step3 410 9]
set well_res [snake well_res 1820 37]

# UNIT ARRAY
# Four rows of four units a side, mirrored about x = 0. Row 0 holds bit 0,
# two bit 1 units and a dummy whose plates are both on the tank node.
set bits_of_row {{0 1 1 d} {2 2 2 2} {3 3 3 3} {3 3 3 3}}
for {set side -1} {$side <= 1} {incr side 2} {
    set orient [expr {$side < 0 ? "h" : "0"}]
    for {set r 0} {$r < 4} {incr r} {
        set cy [expr {3.89 + 11.0*$r}]
        set track_a [expr {11.0*$r - 1.0}]
        set track_b [expr {11.0*$r - 2.1}]
        for {set c 0} {$c < 4} {incr c} {
            set cx [expr {$side*(11.62 + 11.0*$c)}]
            place $unit $cx $cy $orient
            set bit [lindex $bits_of_row $r $c]
            set strap_x [expr {$cx - $side*0.73}]
            if {$bit eq "d"} {
                vwire metal3 $strap_x [expr {11.0*$r + 0.3}] [expr {11.0*$r - 0.6}] 0.6
                via3 $strap_x [expr {11.0*$r - 0.4}]
                vwire metal4 $strap_x [expr {11.0*$r - 0.7}] 44.5 2.0
                continue
            }
            set track_y [expr {$bit == 0 ? $track_b : $track_a}]
            vwire metal3 $cx [expr {11.0*$r + 0.3}] [expr {$track_y - 0.3}] 0.6
            via2 $cx $track_y
            vwire metal4 $strap_x [expr {$cy - 3.4}] 44.5 2.0
        }
    }

    # bit tracks, out to the bias resistors
    foreach {bit y inner outer} {3 32.0 4.4 50.5  3 21.0 4.4 50.5  2 10.0 4.4 53.1  1 -1.0 4.4 55.7  0 -2.1 5.6 58.3} {
        hwire metal2 [expr {$side*$inner}] [expr {$side*($outer + 0.3)}] $y 0.5
    }
    vwire metal2 [expr {$side*50.5}] 21.0 32.0 0.5

    # tank bus
    rect metal4 [expr {min($side*2.5, $side*49.0)}] 42.3 [expr {max($side*2.5, $side*49.0)}] 44.5
}

# SWITCHES
# Odd finger counts put a on the left end and b on the right end, so the
# device maps onto itself with a and b exchanged.
for {set k 0} {$k < 4} {incr k} {
    set w [lindex $switch_w $k]
    set nf [lindex $switch_nf $k]
    set yc [lindex $switch_y $k]
    set xg [lindex $gate_x $k]
    place $switch($k) 0 $yc
    set x0 [expr {-0.24*$nf}]
    set ya [expr {$yc + $w/2.0 - 0.9}]
    set yb [expr {$yc - $w/2.0 + 0.9}]
    set reach [expr {$k == 0 ? 6.2 : 5.0}]
    hwire metal2 [expr {-$x0 + 0.25}] -$reach $ya 0.6
    hwire metal2 [expr {$x0 - 0.25}] $reach $yb 0.6
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x0 + 0.48*$i}]
        if {$i % 2 == 0} {
            via1 $xs $ya
        } else {
            via1 $xs $yb
        }
    }

    # gate straps over the top and bottom poly contacts, joined by the gate line
    set top [expr {$yc + $w/2.0 + 0.33}]
    set bottom [expr {$yc - $w/2.0 - 0.33}]
    set first [expr {$x0 + 0.24}]
    set last [expr {-$x0 - 0.24}]
    rect metal1 [expr {min($first, $xg) - 0.2}] [expr {$top - 0.17}] [expr {max($last, $xg) + 0.2}] [expr {$top + 0.17}]
    rect metal1 [expr {min($first, $xg) - 0.2}] [expr {$bottom - 0.17}] [expr {max($last, $xg) + 0.2}] [expr {$bottom + 0.17}]
    stack13 $xg $top
    stack13 $xg $bottom
}

# switch jogs to the tracks
foreach side {-1 1} {
    set x [expr {$side*4.7}]
    if {$side < 0} {
        vwire metal2 $x 20.75 32.9 0.6
        vwire metal2 $x 9.75 15.8 0.6
        vwire metal2 $x -1.25 -0.1 0.6
        set y0 -13.65
    } else {
        vwire metal2 $x 20.75 32.25 0.6
        vwire metal2 $x 6.2 10.25 0.6
        vwire metal2 $x -7.9 -0.75 0.6
        set y0 -25.35
    }
    vwire metal3 [expr {$side*5.9}] -2.1 $y0 0.6
    via2 [expr {$side*5.9}] -2.1
    via2 [expr {$side*5.9}] $y0
}

# SWITCH DRIVERS
# One slice a bit: inverter (pfet, nfet) between vhi and von, pull-down and
# voff pass device.
set row_y -38.0
set rail_y {vss -43.0 vhi -44.5 voff -46.0 bias0 -47.5 bias1 -49.0 bias2 -50.5 bias3 -52.0 vdd -53.5 von -55.0}
foreach {net y} $rail_y { hwire metal4 -70.0 60.0 $y 0.8 }
proc rail {net} { return [dict get $::rail_y $net] }
proc drop {x y net} {
    vwire metal3 $x $y [rail $net] 0.4
    via3 $x [rail $net]
}

for {set k 0} {$k < 4} {incr k} {
    set xs [expr {-19.5 + 13.0*$k}]
    set y $row_y
    place $logic_p [expr {$xs-6}] $y
    place $logic_n [expr {$xs-3}] $y
    place $logic_n $xs $y
    place $logic_n [expr {$xs+3}] $y

    # sw: inverter output to the pull-down gate and the switch gate line
    via1 [expr {$xs-5.78}] [expr {$y+0.3}]
    via1 [expr {$xs-3.22}] [expr {$y+0.3}]
    hwire metal2 [expr {$xs-5.97}] [expr {$xs-3.03}] [expr {$y+0.3}] 0.38
    rect metal1 [expr {$xs-0.145}] [expr {$y+0.66}] [expr {$xs+0.145}] [expr {$y+1.75}]
    via1 $xs [expr {$y+1.5}]
    vwire metal2 [expr {$xs-3.22}] [expr {$y+0.3}] [expr {$y+1.69}] 0.38
    hwire metal2 [expr {$xs-3.41}] $xs [expr {$y+1.5}] 0.38

    # bias: pull-down drain and pass source
    via1 [expr {$xs+0.22}] [expr {$y+0.3}]
    via1 [expr {$xs+2.78}] [expr {$y+0.3}]
    hwire metal2 [expr {$xs+0.03}] [expr {$xs+2.97}] [expr {$y+0.3}] 0.38
    via2 [expr {$xs+1.5}] [expr {$y+0.3}]
    drop [expr {$xs+1.5}] [expr {$y+0.3}] bias$k

    # von: inverter nfet source, apart from its ring
    via1 [expr {$xs-2.78}] [expr {$y-0.3}]
    via2 [expr {$xs-2.78}] [expr {$y-0.3}]
    drop [expr {$xs-2.78}] [expr {$y-0.3}] von

    # vss: pull-down source, tied to its ring
    via1 [expr {$xs-0.22}] [expr {$y-0.3}]
    via2 [expr {$xs-0.22}] [expr {$y-0.3}]
    drop [expr {$xs-0.22}] [expr {$y-0.3}] vss
    rect locali [expr {$xs-0.705}] [expr {$y-0.2}] [expr {$xs-0.305}] [expr {$y+0.2}]

    # vhi: pfet source, tied to its well ring
    via1 [expr {$xs-6.22}] [expr {$y-0.6}]
    via2 [expr {$xs-6.22}] [expr {$y-0.6}]
    drop [expr {$xs-6.22}] [expr {$y-0.6}] vhi
    rect locali [expr {$xs-6-0.705}] [expr {$y-0.2}] [expr {$xs-6-0.305}] [expr {$y+0.2}]

    # voff: pass drain
    via1 [expr {$xs+3.22}] [expr {$y-0.3}]
    via2 [expr {$xs+3.22}] [expr {$y-0.3}]
    drop [expr {$xs+3.22}] [expr {$y-0.3}] voff

    # unused poly contacts, grown to the minimum metal area
    rect metal1 [expr {$xs-6.145}] [expr {$y+1.205}] [expr {$xs-5.855}] [expr {$y+1.6}]
    rect metal1 [expr {$xs-3.145}] [expr {$y+0.66}] [expr {$xs-2.855}] [expr {$y+1.05}]
    rect metal1 [expr {$xs+2.855}] [expr {$y+0.66}] [expr {$xs+3.145}] [expr {$y+1.05}]
    rect metal1 [expr {$xs-0.145}] [expr {$y-1.05}] [expr {$xs+0.145}] [expr {$y-0.66}]

    # band input on the inverter and pass gates
    foreach {dx pad} {-6 1.205 -3 0.66 3 0.66} {
        rect metal1 [expr {$xs+$dx-0.145}] [expr {$y-3.0}] [expr {$xs+$dx+0.145}] [expr {$y-$pad}]
        via1 [expr {$xs+$dx}] [expr {$y-3.0}]
    }
    hwire metal2 [expr {$xs-6.25}] [expr {$xs+3.25}] [expr {$y-3.0}] 0.5
    label_at band$k metal2 $xs [expr {$y-3.0}]

    # switch gate line
    set xg [lindex $gate_x $k]
    set top [expr {[lindex $switch_y $k] + [lindex $switch_w $k]/2.0 + 0.33}]
    set yh [expr {($k == 0 || $k == 3) ? -28.5 : -29.5}]
    vwire metal3 $xg $top $yh 0.4
    hwire metal3 $xg [expr {$xs-4.5}] $yh 0.4
    vwire metal3 [expr {$xs-4.5}] $yh [expr {$y+0.3}] 0.4
    via2 [expr {$xs-4.5}] [expr {$y+0.3}]
}

# BIAS RESISTORS
# Each resistor's upper end sits on its bit track at the array edge.
foreach side {-1 1} {
    foreach {bit x track} {3 50.5 21.0  2 53.1 10.0  1 55.7 -1.0  0 58.3 -2.1} {
        set xr [expr {$side*$x}]
        set yc [expr {$track - 10.5}]
        place $bias_res $xr $yc
        via1 $xr $track
        via1 $xr [expr {$yc - 10.5}]
        via2 $xr [expr {$yc - 10.5}]
        drop $xr [expr {$yc - 10.5}] bias$bit
    }
}

# SWITCH BIAS STRING
# vhi-voff and voff-von stand in two columns left of the array. The short end
# resistors (vdd-vhi, von-vss) lie under the rails at the lower right.
place $string_long -67.5 [snake_y string_long -40.3]
place $string_mid -62.0 [snake_y string_mid -34.0]
snake_pad [snake_end string_long -67.5 -40.3 bottom]
drop -69.16 -38.445 voff
snake_pad [snake_end string_long -67.5 -40.3 top]
drop -65.84 [lindex [snake_end string_long -67.5 -40.3 top] 1] vhi
snake_pad [snake_end string_mid -62.0 -34.0 bottom]
drop -62.83 -32.145 von
snake_pad [snake_end string_mid -62.0 -34.0 top]
drop -61.17 [lindex [snake_end string_mid -62.0 -34.0 top] 1] voff

place $string_top 30.0 -58.5 90
foreach {x net} {21.05 vdd 38.95 vhi} {
    via1 $x -58.5
    via2 $x -58.5
    drop $x -58.5 $net
}
place $string_bottom 32.5 -62.0 90
foreach {x net} {22.85 von 42.15 vss} {
    via1 $x -62.0
    via2 $x -62.0
    drop $x -62.0 $net
}

# decoupling on voff and vhi
foreach {xd net} {-28.0 voff -46.0 vhi} {
    place $decap_off $xd -60.5
    rect metal1 [expr {$xd-4.125}] -57.84 [expr {$xd+4.125}] -57.5
    via1 [expr {$xd+2.145}] -57.67
    via2 [expr {$xd+2.145}] -57.67
    drop [expr {$xd+2.145}] -57.67 $net
    foreach dx {-4.29 0 4.29} { via1 [expr {$xd+$dx}] -60.5 }
    hwire metal2 [expr {$xd-4.5}] [expr {$xd+4.5}] -60.5 0.5
    via2 [expr {$xd-2.0}] -60.5
    drop [expr {$xd-2.0}] -60.5 vss
}

# FIXED CAPACITORS
# Stacked on the axis, each with its top plate on one side and its bottom plate
# on the other, so the two sides see equal plates. The wiring follows fixed_w.
set half [expr {$fixed_w/2.0 + 0.93}]
set y0 [expr {44.825 + $fixed_w/2.0}]
set y1 [expr {$y0 + $fixed_w + 2.65}]
place $fixed 0 $y0
rect metal4 [expr {-$half+0.395}] 44.0 [expr {-$half+2.6}] [expr {$y0 - $fixed_w/2.0 + 0.3}]
rect metal4 [expr {$half-0.5}] 44.0 [expr {$half-0.02}] [expr {$y0 - $fixed_w/2.0}]
place $fixed 0 $y1 h
rect metal4 [expr {$half-0.5}] [expr {$y1-1.0}] 10.5 [expr {$y1+1.0}]
vwire metal4 10.0 44.0 [expr {$y1+1.0}] 1.0
rect metal4 -10.5 [expr {$y1-1.0}] [expr {-$half+0.5}] [expr {$y1+1.0}]
vwire metal4 -10.0 44.0 [expr {$y1+1.0}] 1.0

# COUPLING CAPACITORS
# Each side mirrors the other about the axis. The bottom plates sit on the tank
# node through the strip at their outer edge, the top plates are the gates.
set y_var 95.0
set y_res 106.0
foreach side {-1 1} {
    set orient [expr {$side < 0 ? "h" : "0"}]
    rect metal4 [expr {min($side*49.0, $side*67.04)}] 42.3 [expr {max($side*49.0, $side*67.04)}] 44.5
    foreach {k w xc yc} {3 26.8 26.33 59.2  1 23.0 54.63 57.3  2 13.2 59.53 77.3} {
        place $coupling($k) [expr {$side*$xc}] $yc $orient
        set c_x($k) $xc
        set c_top($k) [expr {$yc + $w/2.0 - 0.195}]
    }
    foreach x {40.16 66.56} {
        rect metal4 [expr {min($side*$x, $side*($x+0.48))}] 44.0 [expr {max($side*$x, $side*($x+0.48))}] 46.0
    }
    rect metal4 [expr {min($side*66.56, $side*67.04)}] 68.5 [expr {max($side*66.56, $side*67.04)}] 71.0

    # gates: plate, varactor strap and gate resistor on one metal3 line a slice
    foreach {k xp yh xg} {3 13.5 87.0 6.0  2 53.5 88.0 31.0  1 46.0 90.0 57.0} {
        set xp [expr {$side*$xp}]
        set xg [expr {$side*$xg}]
        vwire metal4 $xp [expr {$c_top($k) - 0.4}] [expr {$yh + 0.5}] 1.0
        via3 $xp $yh
        hwire metal3 $xp $xg $yh 0.4
        vwire metal3 $xg $yh [expr {$y_res + 1.855}] 0.4
        set slice_x($side,$k) $xg
    }
}

# VARACTOR SLICES
# Slice 3's pair shares one deep n-well across the axis. Every source and drain
# strip is on vtune through one metal2 line.
foreach side {-1 1} {
    foreach k {1 2 3} {
        set xv $slice_x($side,$k)
        place $slice($k) $xv $y_var
        set nf [expr {$k == 3 ? 6 : 2}]
        set yb [gate_bar $xv $y_var $nf 0.5 10 top]
        stack13 [expr {$xv + 0.395}] $yb
        for {set i 0} {$i <= $nf} {incr i} { via1 [strip_x $xv $nf 0.5 $i] $y_var }
    }
}
hwire metal2 -57.9 57.9 $y_var 0.5

# p-well of slice 3 on vwell through both bottom ring sides
ring_h -9.0 -3.1 [expr {$y_var - 5.785}]
ring_h 3.1 9.0 [expr {$y_var - 5.785}]
rect metal1 -3.2 [expr {$y_var - 5.93}] 3.2 [expr {$y_var - 5.64}]
stack13 0 [expr {$y_var - 5.785}]

box -12.2um [expr {$y_var - 9.05}]um 12.2um [expr {$y_var + 9.05}]um
sky130::deep_nwell_draw
rect pwell -10.67 [expr {$y_var - 7.52}] 10.67 [expr {$y_var + 7.52}]
set dnw_top [expr {$y_var + 9.08}]
ring_h 1.6 4.4 $dnw_top
stack13 3.0 $dnw_top

# GATE RESISTORS
# Bottom ends meet the gates, top ends the bias lines above the block.
foreach side {-1 1} {
    set flip [expr {$side < 0}]
    set orient [expr {$flip ? "h" : "0"}]
    foreach {k xc} {3 14.83  2 40.57  1 56.35} {
        set name gate_res$k
        set x [expr {$side*$xc}]
        place $gate_res($k) $x [snake_y $name $y_res] $orient
        set bottom [snake_end $name $x $y_res bottom $flip]
        snake_pad $bottom metal1
        lassign $bottom xb yb
        rect metal1 [expr {min($xb,$slice_x($side,$k))-0.145}] [expr {$yb-0.2}] [expr {max($xb,$slice_x($side,$k))+0.145}] [expr {$yb+0.2}]
        stack13 $slice_x($side,$k) $yb
        set top [snake_end $name $x $y_res top $flip]
        snake_pad $top
        set res_top($side,$k) $top
    }
}

# bias lines
set line_y {3 220.0 2 221.0 1 222.0}
foreach {k y} $line_y {
    hwire metal2 -64.5 60.5 $y 0.4
    foreach side {-1 1} {
        lassign $res_top($side,$k) x yt
        vwire metal3 $x $yt $y 0.4
        via2 $x $y
    }
}
proc line {k} { return [dict get $::line_y $k] }

# GATE BIAS GENERATOR
# Rows from the bias lines up: decoupling, the reference pair, the pfets on
# vdd, then the string, the replica and the p-well filter.
set row_a 231.0
set row_b 247.0
set row_c 272.0
set row_d 292.0

# decoupling on the three gate biases, sources, drains and ring on vss
foreach {k xd} {3 -45.0 2 -20.0 1 20.0} {
    place $bias_cap $xd $row_a
    set yg [gate_bar $xd $row_a 4 5 10 bottom]
    stack13 [expr {$xd+2.645}] $yg
    vwire metal3 [expr {$xd+2.645}] $yg [line $k] 0.4
    via2 [expr {$xd+2.645}] [line $k]
    for {set i 0} {$i <= 4} {incr i} { via1 [strip_x $xd 4 5 $i] $row_a }
    ring_v [expr {$xd+11.15}] [expr {$row_a-1.0}] [expr {$row_a+1.0}]
    via1 [expr {$xd+11.15}] $row_a
    hwire metal2 [strip_x $xd 4 5 0] [expr {$xd+11.15}] $row_a 0.4
}

# reference pair: the diode between the two halves of its eight-finger partner
set ref_x -8.0
set half_x {-36.3 20.3}
place $ref_diode $ref_x $row_b
foreach xh $half_x { place $ref_half $xh $row_b }
set yg [gate_bar $ref_x $row_b 1 10 8 top]
rect metal1 [expr {$ref_x-5.26}] [expr {$row_b+3.8}] [expr {$ref_x-4.9}] [expr {$row_b+4.5}]
via1 $ref_x $yg
ring_v [expr {$ref_x+5.715}] [expr {$row_b-1.0}] [expr {$row_b+1.0}]
rect metal1 [expr {$ref_x+5.03}] [expr {$row_b-0.5}] [expr {$ref_x+5.86}] [expr {$row_b+0.5}]
foreach xh $half_x {
    gate_bar $xh $row_b 4 10 8 top
    via1 [expr {$xh+5.145}] $yg
    foreach i {0 2 4} { via1 [strip_x $xh 4 10 $i] [expr {$row_b+2.0}] }
    foreach i {1 3} { via1 [strip_x $xh 4 10 $i] [expr {$row_b-2.0}] }
}
hwire metal2 -40.0 25.445 $yg 0.38
hwire metal2 -56.88 47.17 [expr {$row_b+2.0}] 0.38
hwire metal2 -46.59 30.59 [expr {$row_b-2.0}] 0.38

# mirror, string source, mirror decoupling, start-up and clamp
place $mirror -40.0 $row_c
place $mirror -28.0 $row_c
place $source -9.0 $row_c
place $mirror_cap 12.0 $row_c
place $start 26.0 $row_c
place $clamp 40.0 $row_c
set yp [gate_bar -40.0 $row_c 2 4 20 bottom]
gate_bar -28.0 $row_c 2 4 20 bottom
gate_bar -9.0 $row_c 4 4 20 bottom
set ym [gate_bar 12.0 $row_c 2 5 10 bottom]
foreach x {-37.855 -25.855 -6.855} { via1 $x $yp }
stack13 14.645 $ym
vwire metal3 14.645 $ym $yp 0.4
via2 14.645 $yp
hwire metal2 -37.855 14.645 $yp 0.38
via1 -28.0 [expr {$yp+1.33}]
vwire metal2 -28.0 $yp [expr {$yp+1.33}] 0.38

# pmirror and nref down to the reference pair
via2 -20.0 $yp
vwire metal3 -20.0 [expr {$row_b-2.0}] $yp 0.4
via2 -20.0 [expr {$row_b-2.0}]
stack13 -40.0 [expr {$yp+1.33}]
vwire metal3 -40.0 $yg [expr {$yp+1.33}] 0.4
via2 -40.0 $yg
stack13 23.855 $row_c
vwire metal3 23.855 $yg $row_c 0.4
via2 23.855 $yg

# vgate3: string source drains, start-up gate, clamp source and well
set y3 [expr {$row_c-8.0}]
foreach x {-13.29 -4.71} { via1 $x $y3 }
hwire metal2 -13.29 40.395 $y3 0.38
via2 -4.71 $y3
vwire metal3 -4.71 [line 3] $y3 0.4
via2 -4.71 [line 3]
via1 26.0 [expr {$row_c-0.53}]
vwire metal2 26.0 $y3 [expr {$row_c-0.53}] 0.38
via1 40.395 [expr {$row_c-1.5}]
vwire metal2 40.395 $y3 [expr {$row_c-1.5}] 0.3
ring_v 40.965 [expr {$row_c-2.0}] [expr {$row_c}]
rect metal1 40.28 [expr {$row_c-2.0}] 41.11 [expr {$row_c-1.0}]

# vgate1: clamp drain and gate
rect metal1 39.49 [expr {$row_c+1.8}] 39.9 [expr {$row_c+2.435}]
stack13 39.605 [expr {$row_c+0.5}]
vwire metal3 39.605 [line 1] [expr {$row_c+0.5}] 0.4
via2 39.605 [line 1]

# vdd: sources, mirror decoupling and n-well rings
set y_vdd 284.0
foreach x {-44.29 -35.71 -32.29 -23.71 -17.58 -9.0 -0.42} {
    via1 $x [expr {$row_c+8.0}]
    vwire metal2 $x [expr {$row_c+8.0}] $y_vdd 0.38
}
foreach x {6.71 12.0 17.29} {
    via1 $x [expr {$row_c+4.5}]
    vwire metal2 $x [expr {$row_c+4.5}] $y_vdd 0.38
}
foreach {x hx xv} {-40.0 4.8 -35.3 -28.0 4.8 -23.3 -9.0 9.0 -0.1} {
    ring_h [expr {$x-$hx}] [expr {$x+$hx}] [expr {$row_c+10.83}]
    via1 $xv [expr {$row_c+10.83}]
    vwire metal2 $xv [expr {$row_c+10.83}] $y_vdd 0.38
}
ring_h 6.5 17.8 [expr {$row_c+5.83}]
via1 17.7 [expr {$row_c+5.83}]
hwire metal2 17.29 17.7 [expr {$row_c+5.83}] 0.38
ring_h 24.5 28.7 [expr {$row_c+1.04}]
via1 28.145 $row_c
via1 28.5 [expr {$row_c+1.04}]
rect metal2 27.96 [expr {$row_c-0.19}] 28.69 [expr {$y_vdd+0.25}]
foreach x {-35.71 -23.71} {
    rect metal2 [expr {$x-0.19}] [expr {$row_c+8.0}] [expr {$x+0.6}] $y_vdd
}
hwire metal2 -73.0 28.69 $y_vdd 0.5
rect metal3 -73.3 [expr {$y_vdd-0.3}] -72.7 [expr {$y_vdd+0.3}]
via2 -73.0 $y_vdd
via3 -73.0 $y_vdd
vwire metal4 -73.0 -54.3 [expr {$y_vdd+0.5}] 1.6
hwire metal4 -74.0 -70.0 [rail vdd] 0.8

# deep n-well ring and p-well lines up the block
vwire metal3 3.0 $dnw_top $y_vdd 0.4
via2 3.0 $y_vdd

# string, replica, p-well filter and reference resistor
set step_at {3 -56.0 0  2 -46.0 1  1 -36.0 0}
foreach {k x flip} $step_at {
    place $step($k) $x [snake_y step$k $row_d] [expr {$flip ? "h" : "0"}]
    set step_bottom($k) [snake_end step$k $x $row_d bottom $flip]
    set step_top($k) [snake_end step$k $x $row_d top $flip]
    snake_pad $step_bottom($k) [expr {$k == 2 ? "metal2" : "metal3"}]
    snake_pad $step_top($k) metal2
}
lassign $step_bottom(3) x y
hwire metal3 -61.5 $x $y 0.4
vwire metal3 -61.5 [line 3] $y 0.4
via2 -61.5 [line 3]
set y_top2 343.3
foreach k {3 2} {
    lassign $step_top($k) x y
    vwire metal2 $x $y $y_top2 0.38
}
hwire metal2 -62.5 [lindex $step_top(2) 0] $y_top2 0.38
via2 -62.5 $y_top2
vwire metal3 -62.5 [line 2] $y_top2 0.4
via2 -62.5 [line 2]
hwire metal2 [lindex $step_bottom(2) 0] [lindex $step_bottom(1) 0] [lindex $step_bottom(1) 1] 0.38
lassign $step_bottom(1) x y
vwire metal3 $x [line 1] $y 0.4
via2 $x [line 1]

set rep_y 336.0
place $replica -28.0 $rep_y
rect metal1 -28.51 [expr {$rep_y+4.8}] -28.1 [expr {$rep_y+5.435}]
via1 -28.0 [expr {$rep_y+5.32}]
ring_v -27.035 [expr {$rep_y-1.0}] [expr {$rep_y+1.0}]
rect metal1 -27.72 [expr {$rep_y-0.5}] -26.89 [expr {$rep_y+0.5}]

place $well_res -10.0 [snake_y well_res $row_d] h
set well_top [snake_end well_res -10.0 $row_d top 1]
set well_bottom [snake_end well_res -10.0 $row_d bottom 1]
snake_pad $well_top metal2
snake_pad $well_bottom

set y_rep 346.0
vwire metal2 -28.0 [expr {$rep_y+5.32}] $y_rep 0.38
foreach xy [list $step_top(1) $well_top] {
    lassign $xy x y
    vwire metal2 $x $y $y_rep 0.38
}
hwire metal2 [lindex $step_top(1) 0] [lindex $well_top 0] $y_rep 0.38

# vwell: filter resistor, capacitor and the axis line down to slice 3's p-well
set cap_y 318.0
place $well_cap 24.0 $cap_y
lassign $well_bottom x y
hwire metal3 0 $x $y 0.4
vwire metal3 0 [expr {$y_var - 5.785}] $cap_y 0.4
hwire metal4 -0.24 9.0 $cap_y 1.0
via3 0.3 $cap_y

place $ref_res 48.0 [snake_y ref_res $row_d]
set ref_bottom [snake_end ref_res 48.0 $row_d bottom]
set ref_top [snake_end ref_res 48.0 $row_d top]
snake_pad $ref_bottom
lassign $ref_bottom x y
vwire metal3 $x [expr {$row_b+2.0}] $y 0.4
via2 $x [expr {$row_b+2.0}]
snake_pad $ref_top metal1
lassign $ref_top x y
set ring_top [expr {$row_d + $snake_strip(ref_res) + 1.55 - 0.21}]
rect metal1 [expr {$x-0.145}] $y [expr {$x+0.145}] [expr {$ring_top+0.145}]
ring_h [expr {$x-0.6}] [expr {$x+0.6}] $ring_top

# capacitor bottom plate to the reference resistor's ring on vss
hwire metal3 39.8 46.43 $cap_y 0.6
ring_v 46.43 [expr {$cap_y-1.0}] [expr {$cap_y+1.0}]
stack13 46.43 $cap_y

# vss: a metal4 line up the right edge, so that every source on vss has a
# metal path and not only the substrate
set x_vss 70.5
vwire metal4 $x_vss -43.4 [expr {$rep_y+0.5}] 1.6
hwire metal4 60.0 71.3 [rail vss] 0.8
hwire metal2 -55.58 $x_vss $row_a 0.4
via1 [expr {$ref_x+5.4}] $row_b
hwire metal2 [expr {$ref_x+5.4}] $x_vss $row_b 0.38
via1 -27.3 $rep_y
hwire metal2 -27.3 $x_vss $rep_y 0.38
foreach y [list $row_a $row_b $rep_y] {
    rect metal3 [expr {$x_vss-0.3}] [expr {$y-0.3}] [expr {$x_vss+0.3}] [expr {$y+0.3}]
    via2 $x_vss $y
    via3 $x_vss $y
}
hwire metal3 46.43 $x_vss $cap_y 0.6
via3 $x_vss $cap_y

# PORTS
label_at outp metal4 -30.0 43.4
label_at outn metal4 30.0 43.4
label_at vtune metal2 0 $y_var
label_at vdd metal4 0 [rail vdd]
label_at vss metal4 0 [rail vss]

gds write build/layout/tank_bank.gds
if {![info exists ::keep_open]} { quit -noprompt }
