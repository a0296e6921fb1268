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

# SIZES
# The unit and fixed capacitor sizes must equal spice/tank_bank.spice.
set unit_w 7.38
set fixed_w 12.6
set switch_w {13.5 9.0 10.8 12.0}
set switch_nf {1 3 5 9}
set switch_y {-19.5 -4.0 11.0 27.5}
set gate_x {-1.2 -0.4 0.4 1.2}

set unit [device unit sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_w]
set fixed [device fixed sky130_fd_pr__cap_mim_m3_1 w $fixed_w l $fixed_w]
set coupling [device coupling sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
for {set k 0} {$k < 4} {incr k} {
    set switch($k) [device switch$k sky130_fd_pr__nfet_01v8 w [lindex $switch_w $k] l 0.15 nf [lindex $switch_nf $k]]
}
set logic_n [device logic_n sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1]
set logic_p [device logic_p sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1]
set varactor [device varactor sky130_fd_pr__nfet_01v8 w 11.1 l 0.5 nf 10]
set decap_var [device decap_var sky130_fd_pr__nfet_01v8 w 10 l 4 nf 4]
set decap_off [device decap_off sky130_fd_pr__nfet_01v8 w 5 l 4 nf 2]
set bias_res [device bias_res sky130_fd_pr__res_high_po_0p35 l 19]
set gate_res [device gate_res sky130_fd_pr__res_high_po_0p35 l 50]
set div_long [device div_long sky130_fd_pr__res_high_po_0p35 l 38.5]
set div_short [device div_short sky130_fd_pr__res_high_po_0p35 l 33]
set div_voff [device div_voff sky130_fd_pr__res_high_po_0p35 l 26.7]
set div_top [device div_top sky130_fd_pr__res_high_po_0p35 l 4.5]
set div_bottom [device div_bottom sky130_fd_pr__res_high_po_0p35 l 5.3]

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

# BIAS STRING
# Three columns hold vhi-vvar, vvar-voff and voff-von. The short end resistors
# (vdd-vhi, von-vss) sit under the rails at the lower right.
place $div_voff -61.5 -16.85
place $div_long -64.1 -20.0
place $div_short -66.7 -22.75
via1 -61.5 -2.5
via1 -64.1 0.25
vwire metal2 -61.5 -2.5 0.25 0.5
hwire metal2 -64.1 -61.5 0.25 0.5
hwire metal2 -62.8 -61.5 -2.5 0.5
via2 -62.8 -2.5
drop -62.8 -2.5 voff
via1 -61.5 -31.2
via2 -61.5 -31.2
drop -61.5 -31.2 von
via1 -64.1 -40.25
via1 -66.7 -40.25
hwire metal2 -69.0 -64.1 -40.25 0.5
via2 -69.0 -40.25
via1 -66.7 -5.25
via2 -66.7 -5.25
drop -66.7 -5.25 vhi

place $div_top 41.0 -58.5 90
foreach {x net} {37.75 vdd 44.25 vhi} {
    via1 $x -58.5
    via2 $x -58.5
    drop $x -58.5 $net
}
place $div_bottom 42.5 -62.0 90
foreach {x net} {38.85 von 46.15 vss} {
    via1 $x -62.0
    via2 $x -62.0
    drop $x -62.0 $net
}

# decoupling
place $decap_var -46.0 -62.0
rect metal1 -54.415 -56.84 -37.585 -56.5
via1 -52.435 -56.67
via2 -52.435 -56.67
hwire metal3 -69.0 -52.435 -56.67 0.4
foreach dx {-8.58 -4.29 0 4.29 8.58} { via1 [expr {-46.0+$dx}] -62.0 }
hwire metal2 -54.8 -37.2 -62.0 0.5
via2 -46.0 -62.0
drop -46.0 -62.0 vss

place $decap_off -28.0 -60.5
rect metal1 -32.125 -57.84 -23.875 -57.5
via1 -25.855 -57.67
via2 -25.855 -57.67
drop -25.855 -57.67 voff
foreach dx {-4.29 0 4.29} { via1 [expr {-28.0+$dx}] -60.5 }
hwire metal2 -32.5 -23.5 -60.5 0.5
via2 -30.0 -60.5
drop -30.0 -60.5 vss

# vhi decoupling
place $decap_off 29.0 -60.5
rect metal1 24.875 -57.84 33.125 -57.5
via1 31.145 -57.67
via2 31.145 -57.67
drop 31.145 -57.67 vhi
foreach dx {-4.29 0 4.29} { via1 [expr {29.0+$dx}] -60.5 }
hwire metal2 24.5 33.5 -60.5 0.5
via2 27.0 -60.5
drop 27.0 -60.5 vss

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

# VARACTOR
foreach side {-1 1} {
    set orient [expr {$side < 0 ? "h" : "0"}]
    set xc [expr {$side*28.0}]
    place $coupling $xc 60.0 $orient
    set strip [expr {$xc + $side*15.67}]
    rect metal4 [expr {$strip-0.24}] 44.0 [expr {$strip+0.24}] 45.0

    set xv [expr {$side*10.0}]
    place $varactor $xv 86.0 $orient
    rect metal1 [expr {$xv-3.785}] 91.71 [expr {$xv+3.785}] 92.05
    for {set i 0} {$i <= 10} {incr i} { via1 [expr {$xv - 3.95 + 0.79*$i}] 86.0 }
    hwire metal2 [expr {$xv-4.2}] [expr {$xv+4.2}] 86.0 0.6

    # gate: coupling plate, varactor gate strap and bias resistor
    set xp [expr {$side*19.0}]
    vwire metal4 $xp 74.0 80.0 2.0
    via3 $xp 79.5
    hwire metal3 $xp $xv 79.5 0.4
    vwire metal3 $xv 79.5 97.0 0.4
    via2 $xv 91.88
    via1 $xv 91.88
    place $gate_res [expr {$side*32.0}] 97.0 90
    hwire metal3 $xv [expr {$side*6.0}] 97.0 0.4
    via2 [expr {$side*6.0}] 97.0
    via1 [expr {$side*6.0}] 97.0
    via1 [expr {$side*58.0}] 97.0
    via2 [expr {$side*58.0}] 97.0
    vwire metal3 [expr {$side*58.0}] 97.0 100.2 0.4
}
hwire metal2 -14.2 14.2 86.0 0.6
vwire metal3 -69.0 -56.87 100.2 0.4
hwire metal3 -69.2 58.2 100.0 0.4

# PORTS
label_at outp metal4 -30.0 43.4
label_at outn metal4 30.0 43.4
label_at vtune metal2 0 86.0
label_at vdd metal4 0 [rail vdd]
label_at vss metal4 0 [rail vss]

gds write build/layout/tank_bank.gds
if {![info exists ::keep_open]} { quit -noprompt }
