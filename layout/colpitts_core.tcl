drc off
snap internal
cellname rename (UNNAMED) colpitts_core

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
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
# Metal1 grows only along y at via1, to keep 0.14 um to the next strip.
proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.19}] [expr {$x+0.13}] [expr {$y+0.19}]
    rect metal2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} { contact via2 metal2 metal3 $x $y 0.15 0.07 }
proc via3 {x y} { contact via3 metal3 metal4 $x $y 0.17 0.07 }
proc stack24 {x y} {
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}
# A via stack from a metal2 pad at (x, y) and a metal4 drop to a supply rail.
proc drop {x y rail} {
    stack24 $x $y
    rect metal4 [expr {$x-0.4}] [expr {$y > $rail ? $y+0.3 : $y-0.3}] [expr {$x+0.4}] $rail
}
proc row {proc x1 x2 y {step 1.0}} {
    for {set x $x1} {$x <= $x2 + 0.001} {set x [expr {$x + $step}]} { $proc $x $y }
}
proc column {proc x y1 y2 {step 1.0}} {
    for {set y $y1} {$y <= $y2 + 0.001} {set y [expr {$y + $step}]} { $proc $x $y }
}
# Metal3 and metal4 wires get square ends, so that corners keep their width.
proc hwire {layer x1 x2 y w} {
    set e [expr {$layer in {metal3 metal4} ? $w/2.0 : 0}]
    rect $layer [expr {min($x1,$x2)-$e}] [expr {$y-$w/2.0}] [expr {max($x1,$x2)+$e}] [expr {$y+$w/2.0}]
}
proc vwire {layer x y1 y2 w} {
    set e [expr {$layer in {metal3 metal4} ? $w/2.0 : 0}]
    rect $layer [expr {$x-$w/2.0}] [expr {min($y1,$y2)-$e}] [expr {$x+$w/2.0}] [expr {max($y1,$y2)+$e}]
}

# One strap a side on metal2 over the source and drain strips of a placed MOS:
# strips of parity `top` meet a strap near the upper end, the others a strap
# near the lower end. `ends` is the strip end's distance from the centre.
proc straps {xc yc nf pitch ends top} {
    set x0 [expr {$xc - $nf*$pitch/2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i*$pitch}]
        set sign [expr {$i % 2 == $top ? 1 : -1}]
        via1 $x [expr {$yc + $sign*($ends - 0.4)}]
        via1 $x [expr {$yc + $sign*($ends - 0.95)}]
    }
    foreach sign {1 -1} {
        rect metal2 [expr {$x0 - 0.19}] [expr {$yc + $sign*($ends - 0.15)}] [expr {$x0 + $nf*$pitch + 0.19}] [expr {$yc + $sign*($ends - 1.2)}]
    }
}
# Gate straps on metal1 over the top and bottom poly contacts.
proc gates {x1 x2 yc ends {sides {1 -1}}} {
    foreach sign $sides {
        rect metal1 $x1 [expr {$yc + $sign*($ends + 0.16)}] $x2 [expr {$yc + $sign*($ends + 0.39)}]
    }
}

# SIZES
# Every size must equal spice/colpitts_core.spice. Each pair device is drawn as
# two equal cells, XRX1B as five equal segments and XRENB as five equal
# segments in series.
set pair_w 25.0
set pair_nf 8
set cross_w 25.0
set cross_nf 4
set c1_w 28.8
set cc_w 16.0
set c2_w 27.4
set ct_w 28.3
set tail_w 60.0
set tail_nf 20
set bias_l 30.0

set pair [device pair sky130_fd_pr__nfet_01v8_lvt w $pair_w l 0.15 nf $pair_nf]
set cross [device cross sky130_fd_pr__nfet_01v8_lvt w $cross_w l 0.15 nf $cross_nf]
set tail [device tail sky130_fd_pr__nfet_01v8 w $tail_w l 0.5 nf $tail_nf viagb 100]
set c1 [device c1 sky130_fd_pr__cap_mim_m3_1 w $c1_w l $c1_w]
set cc [device cc sky130_fd_pr__cap_mim_m3_1 w $cc_w l $cc_w]
set c2 [device c2 sky130_fd_pr__cap_mim_m3_1 w $c2_w l $c2_w]
set ct [device ct sky130_fd_pr__cap_mim_m3_1 w $ct_w l $ct_w]
set rb [device rb sky130_fd_pr__res_high_po_0p35 l $bias_l]
set diode [device diode sky130_fd_pr__nfet_01v8 w 30 l 0.5 nf 1]
set replica [device replica sky130_fd_pr__nfet_01v8_lvt w 20 l 0.15 nf 1]
set replica3 [device replica3 sky130_fd_pr__nfet_01v8_lvt w 1.25 l 0.15 nf 1]
set footer [device footer sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 20 viagb 100]
set footer6 [device footer6 sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1]
set mirror [device mirror sky130_fd_pr__pfet_01v8_lvt w 20 l 2 nf 4 viagb 100]
set mirror4 [device mirror4 sky130_fd_pr__pfet_01v8_lvt w 20 l 2 nf 1 viagb 100]
set seg_l 36.64
set divider [device divider sky130_fd_pr__res_generic_nd w 1 l $seg_l]
set divider_top [device divider_top sky130_fd_pr__res_generic_nd w 1 l 5.1]
set bottom_l 29.4
set divider2 [device divider2 sky130_fd_pr__res_generic_nd w 1 l $bottom_l]
set floor_res [device floor_res sky130_fd_pr__res_high_po_0p35 l 32]
set tail_res [device tail_res sky130_fd_pr__res_high_po_0p35 l 2.6]
set enable_res [device enable_res sky130_fd_pr__res_high_po_0p35 l 2]
set enable_load [device enable_load sky130_fd_pr__res_high_po_0p35 l 30]

# FLOORPLAN
# The tank's axis is x = 0, outp and its devices on the left. Cells of the two
# pairs alternate A B A B at x = -9, -3, 3, 9 (A is XM1 and XM3), so each side
# mirrors the other with A and B exchanged. Rows from the top: drain channel,
# Colpitts pair, source channel, cross-coupled pair, tail, XM5.
set cells {-9 -3 3 9}
set is_a {1 0 1 0}
set pair_y 0.0
set cross_y -32.5
set tail_y -81.0
set y1 15.2
set y2 17.2
set ya -15.3
set yb -17.3
set yg3 -18.3
set yg4 -18.95
set mim_edge 16.0
set foot_y -120.3
set vss_y -129.0
set vdd_y -179.0
set bias_y -140.0
set vbx_y -132.5
set pfet_y -164.0

# COLPITTS PAIR
# Outer strips are sources (sp, sn), inner strips drains (outp, outn).
foreach x $cells {
    place $pair $x $pair_y [expr {$x < 0 ? "0" : "h"}]
    straps $x $pair_y $pair_nf 0.48 12.5 1
}
gates -13.45 13.45 $pair_y 12.5
foreach side {-1 1} {
    set x [expr {$side*13.2}]
    via1 $x [expr {$pair_y + 12.775}]
    via1 $x [expr {$pair_y - 12.775}]
    vwire metal2 $x [expr {$pair_y + 12.775}] [expr {$bias_y + 10.275}] 0.4
}

# DRAIN CHANNEL
# outp is all metal3 and outn all metal4; their tracks change height at the
# axis, so the two nets cross once, there.
foreach x $cells a $is_a {
    set y [expr {$pair_y + 11.825}]
    if {$a} {
        row via2 [expr {$x-1.2}] [expr {$x+1.2}] $y 1.2
        set top [expr {$x < 0 ? $y1 : $y2}]
        rect metal3 [expr {$x-1.5}] [expr {$y-0.3}] [expr {$x+1.5}] [expr {$top+0.6}]
    } else {
        row stack24 [expr {$x-1.2}] [expr {$x+1.2}] $y 1.2
        rect metal3 [expr {$x-1.44}] [expr {$y-0.24}] [expr {$x+1.44}] [expr {$y+0.24}]
        set top [expr {$x < 0 ? $y2 : $y1}]
        rect metal4 [expr {$x-1.5}] [expr {$y-0.3}] [expr {$x+1.5}] [expr {$top+0.6}]
    }
}
rect metal3 -14.8 [expr {$y1-0.6}] 0.6 [expr {$y1+0.6}]
rect metal3 -0.6 [expr {$y1-0.6}] 0.6 [expr {$y2+0.6}]
rect metal3 -0.6 [expr {$y2-0.6}] 4.5 [expr {$y2+0.6}]
rect metal4 -4.5 [expr {$y2-0.6}] 0.6 [expr {$y2+0.6}]
rect metal4 -0.6 [expr {$y1-0.6}] 0.6 [expr {$y2+0.6}]
rect metal4 -0.6 [expr {$y1-0.6}] 15.2 [expr {$y1+0.6}]
column via3 -14.3 [expr {$y1-0.3}] [expr {$y1+0.3}] 0.6

# SOURCE CHANNEL
# sp is metal3 and sn metal4, crossing at the axis like the drains. Each
# column joins a Colpitts source to a cross-coupled drain.
foreach x $cells a $is_a {
    set ys [expr {$pair_y - 11.825}]
    set yd [expr {$cross_y + 11.825}]
    if {$a} {
        row via2 [expr {$x-1.2}] [expr {$x+1.2}] $ys 1.2
        row via2 [expr {$x-0.6}] [expr {$x+0.6}] $yd 1.2
        rect metal3 [expr {$x-1.5}] [expr {$ys+0.3}] [expr {$x+1.5}] [expr {$yd-0.3}]
    } else {
        row stack24 [expr {$x-1.2}] [expr {$x+1.2}] $ys 1.2
        rect metal3 [expr {$x-1.44}] [expr {$ys-0.24}] [expr {$x+1.44}] [expr {$ys+0.24}]
        row stack24 [expr {$x-0.6}] [expr {$x+0.6}] $yd 1.2
        rect metal3 [expr {$x-0.84}] [expr {$yd-0.24}] [expr {$x+0.84}] [expr {$yd+0.24}]
        rect metal4 [expr {$x-1.5}] [expr {$ys+0.3}] [expr {$x+1.5}] [expr {$yd-0.3}]
    }
}
rect metal3 -16.3 [expr {$ya-0.6}] 0.6 [expr {$ya+0.6}]
rect metal3 -0.6 [expr {$yb-0.6}] 0.6 [expr {$ya+0.6}]
rect metal3 -0.6 [expr {$yb-0.6}] 4.5 [expr {$yb+0.6}]
rect metal4 -4.5 [expr {$yb-0.6}] 0.6 [expr {$yb+0.6}]
rect metal4 -0.6 [expr {$yb-0.6}] 0.6 [expr {$ya+0.6}]
rect metal4 -0.6 [expr {$ya-0.6}] 15.7 [expr {$ya+0.6}]
column via3 14.6 [expr {$ya-0.3}] [expr {$ya+0.3}] 0.6
rect metal3 14.0 [expr {$ya-0.6}] 16.3 [expr {$ya+0.6}]

# CROSS-COUPLED PAIR
# Turned upside down, so the drains face the source channel. Each cell's gate
# straps meet a metal2 riser on its outer ring. XM3's gates (g3) join on a
# metal2 track and XM4's (g4) on a metal1 track below it.
foreach x $cells a $is_a {
    place $cross $x $cross_y [expr {$x < 0 ? "v" : "180"}]
    straps $x $cross_y $cross_nf 0.48 12.5 1
    set side [expr {$x < 0 ? -1 : 1}]
    set xr [expr {$x + $side*1.53}]
    gates [expr {min($xr, $x - $side*1.1) - 0.13}] [expr {max($xr, $x - $side*1.1) + 0.13}] $cross_y 12.5
    via1 $xr [expr {$cross_y + 12.775}]
    via1 $xr [expr {$cross_y - 12.775}]
    if {$a} {
        vwire metal2 $xr [expr {$cross_y - 12.775}] [expr {$yg3 + 0.2}] 0.4
    } else {
        via1 $xr $yg4
        vwire metal2 $xr [expr {$cross_y - 12.775}] $yg4 0.4
    }
}
rect metal2 -10.73 [expr {$yg3-0.2}] 12.39 [expr {$yg3+0.2}]
via1 12.2 $yg3
rect metal1 12.07 [expr {$yg3-0.15}] 14.73 [expr {$yg3+0.15}]
rect metal1 -14.73 [expr {$yg4-0.15}] 10.66 [expr {$yg4+0.15}]

# COUPLING CAPACITOR GATES
# g3 and g4 drop on metal1 beside the capacitor column to the top plates and
# the gate resistors. The stacks stay 1.34 um clear of the unrelated capm.
foreach side {-1 1} yg [list $yg4 $yg3] {
    set x [expr {$side*14.6}]
    set xs [expr {$side*14.5}]
    rect metal1 [expr {$x-0.15}] [expr {$yg+0.15}] [expr {$x+0.15}] -21.5
    via1 $xs -21.0
    stack24 $xs -21.0
    rect metal4 $xs -21.5 [expr {$side*($mim_edge + 0.9)}] -20.5
    place $rb $x -37.5
    via1 $x -53.5
    vwire metal2 $x -53.5 $vbx_y 0.4
    via2 $x $vbx_y
}

# TAIL
# One metal3 plate takes the cross-coupled sources and the XM5 drains.
foreach x $cells {
    row via2 [expr {$x-0.6}] [expr {$x+0.6}] [expr {$cross_y - 11.825}] 1.2
}
place $tail 0 $tail_y
straps 0 $tail_y $tail_nf 0.79 30.0 1
row via2 -6.0 6.0 [expr {$tail_y + 29.325}] 1.0
rect metal3 -12.4 [expr {$tail_y + 28.9}] 12.4 [expr {$cross_y - 11.4}]

gates -9.6 9.6 $tail_y 30.0 {-1}

# FOOTER
# XMF sits under XM5 with its drains on top, so foot is one short metal2 plate
# as wide as XM5 (it carries the whole tail current). XM5's ring no longer has
# its own vss vias, which would short foot, and is tied to XMF's ring by li.
place $footer 0 $foot_y
straps 0 $foot_y 20 0.48 5.0 1
rect metal2 -8.1 [expr {$tail_y - 28.8}] 8.1 [expr {$foot_y + 3.8}]
rect locali -3.0 [expr {$foot_y + 5.7}] 3.0 [expr {$tail_y - 30.7}]
row via1 -4.8 4.8 [expr {$foot_y - 5.785}] 0.96
rect metal2 -5.0 [expr {$foot_y - 3.8}] 5.0 [expr {$foot_y - 6.0}]
row stack24 -4.0 4.0 [expr {$foot_y - 4.9}] 1.0
rect metal3 -4.3 [expr {$foot_y - 5.2}] 4.3 [expr {$foot_y - 4.6}]
rect metal4 -4.5 [expr {$foot_y - 4.5}] 4.5 $vss_y
gates -5.38 5.38 $foot_y 5.0
foreach side {-1 1} {
    rect metal1 [expr {$side*5.08}] [expr {$foot_y - 5.39}] [expr {$side*5.38}] [expr {$foot_y + 5.39}]
}

# CAPACITORS
# One column a side, mirrored: C1 twice, the coupling capacitor, C2, then half
# the tail capacitor. Bottom-plate strips face outward, so the vss strips of C2
# and XCT meet the outer vss spine and the top plates are reached from the inside.
proc mim {def w side y} {
    set x [expr {$side*($::mim_edge + $w/2.0 + 0.93)}]
    place $def $x $y [expr {$side < 0 ? "h" : "0"}]
    return $x
}
set c1a_y 28.5
set c1b_y [expr {$c1a_y - $c1_w - 2.65}]
set cc_y [expr {$c1b_y - $c1_w/2.0 - 2.65 - $cc_w/2.0}]
set c2_y [expr {$cc_y - $cc_w/2.0 - 2.65 - $c2_w/2.0}]
set ct_y [expr {$c2_y - $c2_w/2.0 - 2.65 - $ct_w/2.0}]
foreach side {-1 1} {
    mim $c1 $c1_w $side $c1a_y
    mim $c1 $c1_w $side $c1b_y
    mim $cc $cc_w $side $cc_y
    mim $c2 $c2_w $side $c2_y
    mim $ct $ct_w $side $ct_y

    # C1 top plates joined and to the bus, C1 bottom plates joined
    set inner [expr {$side*($mim_edge + 0.6)}]
    set outer [expr {$side*($mim_edge + $cc_w - 1.0)}]
    rect metal4 $inner [expr {$c1b_y + $c1_w/2.0 - 0.5}] $outer [expr {$c1a_y - $c1_w/2.0 + 0.5}]

    # coupling bottom plate to C1's top plate, in the gap between them
    set gap [expr {$c1b_y - $c1_w/2.0 - 1.34}]
    rect metal3 $inner [expr {$cc_y + $cc_w/2.0}] $outer $gap
    row via3 [expr {min($inner, $outer) + 0.4}] [expr {max($inner, $outer) - 0.4}] [expr {$gap - 0.24}] 0.8
    rect metal4 $inner [expr {$gap - 0.48}] $outer [expr {$c1b_y - $c1_w/2.0 + 0.5}]
    rect metal4 $inner [expr {$c1a_y + $c1_w/2.0 - 0.5}] $outer [expr {$c1a_y + $c1_w/2.0 + 2.7}]
    rect metal3 [expr {$side*$mim_edge}] [expr {$c1b_y + $c1_w/2.0}] [expr {$side*($mim_edge + $c1_w)}] [expr {$c1a_y - $c1_w/2.0}]
    rect metal4 [expr {$side*14.0}] [expr {$y1 - 0.6}] [expr {$side*($mim_edge + 0.6)}] [expr {$c1a_y + $c1_w/2.0 + 2.7}]

    # C2 top plate: C1's bottom plate runs down outside the coupling capacitor
    set edge [expr {$side*($mim_edge + $cc_w + 2.5)}]
    set far [expr {$side*($mim_edge + $c1_w + 1.86)}]
    set gap [expr {$c2_y + $c2_w/2.0 + 1.34}]
    rect metal3 $edge [expr {$c1b_y - $c1_w/2.0}] $far $gap
    row via3 [expr {min($side*35.0, $side*42.2)}] [expr {max($side*35.0, $side*42.2)}] [expr {$gap + 0.24}] 0.8
    rect metal4 $edge [expr {$gap + 0.48}] [expr {$side*43.0}] [expr {$c2_y + $c2_w/2.0 - 0.9}]

    # XCT top plate on the tail
    set yt [expr {$tail_y + 29.325}]
    set top [expr {$ct_y + $ct_w/2.0}]
    row via3 [expr {$side > 0 ? 11.0 : -11.8}] [expr {$side > 0 ? 11.8 : -11.0}] [expr {$yt + 0.4}] 0.8
    rect metal4 [expr {$side*10.6}] [expr {$yt - 0.3}] [expr {$side*15.7}] [expr {$yt + 1.8}]
    rect metal4 [expr {$side*14.0}] [expr {$yt - 0.3}] [expr {$side*15.7}] [expr {$top - 2.0}]
    rect metal4 [expr {$side*14.0}] [expr {$top - 3.5}] [expr {$side*($mim_edge + 0.9)}] [expr {$top - 1.5}]

    # vss spine on the outer strips
    rect metal4 [expr {$side*45.0}] [expr {$c2_y + $c2_w/2.0}] [expr {$side*47.5}] $vss_y
}

# GUARD RING TIES
# Every ring meets the next through local interconnect down to XM5, whose
# bottom ring side is on vss.
foreach x $cells {
    rect locali [expr {$x-0.5}] [expr {$pair_y - 13.3}] [expr {$x+0.5}] [expr {$cross_y + 13.3}]
}
rect locali -9.5 [expr {$cross_y - 13.3}] 9.5 [expr {$tail_y + 30.8}]

# TAIL MIRROR DIODE
# XMN6 stands beside XM5, its gate on XM5's gate strap.
set xd 10.85
place $diode $xd -95.0
rect metal1 9.6 [expr {$tail_y - 30.39}] 12.1 [expr {$tail_y - 30.16}]
rect metal1 [expr {$xd-0.23}] [expr {$tail_y - 30.39}] [expr {$xd+0.23}] -110.3
via1 [expr {$xd+0.395}] -109.6
via1 11.9 [expr {$tail_y - 30.275}]
rect metal2 11.055 [expr {$tail_y - 30.465}] 12.09 -109.41

# XMF6 under XMN6
set x6 [expr {$xd - 0.15}]
set y6 -118.5
place $footer6 $x6 $y6
via1 [expr {$xd-0.395}] -109.6
rect metal2 [expr {$xd-0.585}] -109.41 [expr {$x6-0.03}] [expr {$y6+1.19}]
via1 [expr {$x6-0.22}] [expr {$y6+1.0}]
rect metal1 [expr {$x6+0.105}] [expr {$y6-0.2}] [expr {$x6+1.8}] [expr {$y6+0.2}]
via1 [expr {$x6+1.6}] $y6
drop [expr {$x6+1.6}] $y6 $vss_y
rect metal1 [expr {$x6-0.145}] [expr {$y6+2.66}] [expr {$x6+0.145}] [expr {$y6+2.98}]
rect metal1 [expr {$x6-0.145}] [expr {$y6-3.6}] [expr {$x6+0.145}] [expr {$y6-2.66}]
via1 $x6 [expr {$y6-3.3}]
via2 $x6 [expr {$y6-3.3}]

# REPLICA
# XM1R on the axis under XM5, source (sr) up, drain (pg) down to the mirror.
place $replica 0 $bias_y
straps 0 $bias_y 1 0.44 10.0 0
rect metal1 -13.33 [expr {$bias_y + 10.16}] 0.3 [expr {$bias_y + 10.39}]
via1 -13.2 [expr {$bias_y + 10.275}]
rect metal1 -0.145 [expr {$bias_y - 10.6}] 0.145 [expr {$bias_y - 10.16}]
via2 0 [expr {$bias_y + 9.325}]
rect metal3 -43.0 [expr {$bias_y + 9.025}] 0.22 [expr {$bias_y + 9.625}]
rect metal2 -0.2 [expr {$pfet_y + 10.13}] 0.2 [expr {$bias_y - 8.8}]

# PAIR GATE BIAS
# XM3R beside the replica: vbx on its drain and gate, rt to the resistors.
set x3 -5.0
place $replica3 $x3 $bias_y
rect metal1 [expr {$x3-1.3}] [expr {$bias_y-0.2}] [expr {$x3-0.22}] [expr {$bias_y+0.2}]
via1 [expr {$x3-1.1}] $bias_y
via1 [expr {$x3+0.22}] $bias_y
rect metal1 [expr {$x3-0.145}] [expr {$bias_y + 0.785}] [expr {$x3+0.145}] [expr {$bias_y + 1.5}]
via1 $x3 [expr {$bias_y + 1.3}]
rect metal2 [expr {$x3-0.19}] [expr {$bias_y - 0.19}] [expr {$x3+0.41}] [expr {$bias_y + 1.49}]
rect metal1 [expr {$x3-0.145}] [expr {$bias_y - 1.2}] [expr {$x3+0.145}] [expr {$bias_y - 0.785}]
via2 [expr {$x3+0.1}] [expr {$bias_y + 0.65}]
rect metal3 [expr {$x3-0.2}] [expr {$bias_y + 0.35}] [expr {$x3+0.4}] $vbx_y
rect metal3 -14.9 [expr {$vbx_y-0.3}] 14.9 [expr {$vbx_y+0.3}]
hwire metal2 [expr {$x3-1.1}] -22.7 $bias_y 0.4

# RESISTORS
# Five segments in series make XRX1B, so their ends alternate top and bottom.
# XRX1A hangs under the first segment, and g6 is taken from the joint.
set top -98.5
set xt -24.0
set xc [expr {$xt - 1.95}]
set seg {}
for {set k 0} {$k < 5} {incr k} { lappend seg [expr {$xc - 2.235 - 2.52*$k}] }
set x2 [expr {[lindex $seg 4] - 2.52}]
proc top_at {def x h} { place $def $x [expr {$::top - $h}] }
top_at $tail_res $xt 4.155
top_at $floor_res $xc 17.855
foreach x $seg { top_at $divider $x [expr {$seg_l/2.0 + 1.25}] }
top_at $divider_top [lindex $seg 0] [expr {$seg_l + 6.6}]
top_at $divider2 $x2 [expr {$bottom_l/2.0 + 1.25}]
set upper [expr {$top - 1.02}]
set lower [expr {$top - $seg_l - 1.52}]
set supply [expr {$top - $seg_l - 9.42}]
foreach {a b y} [list 0 1 $upper 2 3 $upper 1 2 $lower 3 4 $lower] {
    rect metal1 [expr {[lindex $seg $b]-0.5}] [expr {$y-0.215}] [expr {[lindex $seg $a]+0.5}] [expr {$y+0.215}]
}

# rt: XRT and XRC tops, and XM3R's source
rect metal1 [expr {$xc-0.125}] [expr {$top - 2.1}] -22.5 [expr {$top - 1.7}]
via1 -22.7 [expr {$top - 1.9}]
vwire metal2 -22.7 [expr {$top - 1.9}] $bias_y 0.4

# sr: XRX2 and the last segment, down to the replica's source
rect metal1 [expr {$x2-2.0}] [expr {$upper-0.215}] [expr {[lindex $seg 4]+0.5}] [expr {$upper+0.215}]
set xs [expr {$x2-1.7}]
via1 $xs $upper
via2 $xs $upper
rect metal3 [expr {$xs-0.3}] [expr {$upper+0.3}] [expr {$xs+0.3}] [expr {$bias_y + 9.325}]

# g6: the first segment and XRX1A, over to XMF6's gate
set xg [lindex $seg 0]
set yg [expr {$top - $seg_l - 2.65}]
rect metal1 [expr {$xg-0.5}] [expr {$lower+0.215}] [expr {$xg+0.5}] [expr {$top - $seg_l - 3.78 - 0.215}]
via1 $xg $yg
stack24 $xg $yg
hwire metal4 $xg 16.5 $yg 0.8
via3 16.5 $yg
vwire metal3 16.5 $yg [expr {$y6-3.3}] 0.6
hwire metal3 $x6 16.5 [expr {$y6-3.3}] 0.6

# vdd: XRC bottom and XRX1A
rect metal1 [expr {$xc-0.125}] [expr {$supply-0.215}] [expr {$xc+0.125}] [expr {$top - 35.7 + 1.055}]
rect metal1 [expr {$xg-0.5}] [expr {$supply-0.215}] [expr {$xc+0.125}] [expr {$supply+0.215}]
set xv [expr {$xg + 0.9}]
via1 $xv $supply
drop $xv $supply $vdd_y

# vss: XRT and XRX2 bottoms
foreach {x y} [list $xt [expr {$top - 7.255}] $x2 [expr {$top - $bottom_l - 1.54}]] {
    via1 $x $y
    drop $x $y $vss_y
}

# MIRROR
# XMP1 (A), XMP2 (B) and XMP4 (C) in one row A B C B A, gates on pg along the
# top, sources and well ties on vdd along the bottom.
foreach x {-17.165 -6.865 0 6.865 17.165} kind {a b c b a} {
    set nf [expr {$kind eq "c" ? 1 : 4}]
    place [expr {$kind eq "c" ? $mirror4 : $mirror}] $x $pfet_y [expr {$x > 0 ? "h" : "0"}]
    straps $x $pfet_y $nf 2.29 10.0 1
    set span [expr {$nf*1.145 + 0.19}]
    rect metal2 [expr {$x-$span}] [expr {$pfet_y - 8.8}] [expr {$x+$span}] [expr {$pfet_y - 11.02}]
    for {set i 0} {$i < $nf} {incr i} {
        set xf [expr {$x - $nf*1.145 + 1.145 + 2.29*$i}]
        via1 $xf [expr {$pfet_y - 10.83}]
        stack24 $xf [expr {$pfet_y - 9.9}]
        if {$kind eq "a"} {
            via1 $xf [expr {$pfet_y + 10.32}]
            rect metal2 [expr {$xf-0.19}] [expr {$pfet_y + 8.8}] [expr {$xf+0.19}] [expr {$pfet_y + 10.51}]
        }
    }
}
rect metal1 -22.0 [expr {$pfet_y + 10.205}] 22.0 [expr {$pfet_y + 10.435}]
via1 0 [expr {$pfet_y + 10.32}]
rect metal4 -22.0 [expr {$pfet_y - 9.5}] 22.0 [expr {$vdd_y + 1.5}]
rect metal1 -22.3 [expr {$pfet_y - 10.945}] 22.3 [expr {$pfet_y - 10.715}]

# vbx from XMP4, nb from XMP2 to XMN6
via2 1.0 [expr {$pfet_y + 9.325}]
rect metal3 0.75 [expr {$pfet_y + 9.1}] 2.25 $vbx_y
foreach x {-6.865 6.865} { stack24 $x [expr {$pfet_y + 9.325}] }
rect metal4 -7.3 [expr {$pfet_y + 8.9}] 7.3 [expr {$pfet_y + 9.75}]
vwire metal2 11.45 [expr {$pfet_y + 8.8}] -111.0 0.4

# ENABLE
# en reaches the footer gate (eng) through XREN. XRENB is five segments from
# eng to vss beside the mirror.
set xe 27.0
set ye -151.0
set load {}
for {set k 0} {$k < 5} {incr k} { lappend load [expr {$xe + 2.2*$k}] }
foreach x $load { place $enable_load $x $ye }
set xr [expr {$xe - 2.2}]
place $enable_res $xr [expr {$ye + 14.0}]
set high [expr {$ye + 16.8}]
set low [expr {$ye - 16.8}]
set ends [list $xr {*}$load]
foreach k {0 1 2 3 4} y [list $high $low $high $low $high] {
    rect metal1 [expr {[lindex $ends $k]-0.125}] [expr {$y-0.2}] [expr {[lindex $ends $k+1]+0.125}] [expr {$y+0.2}]
}
set xs4 [lindex $load 4]
via1 $xs4 [expr {$ye - 16.3}]
drop $xs4 [expr {$ye - 16.3}] $vss_y

# eng from the footer gate strap
rect metal1 5.08 [expr {$foot_y - 5.39}] [expr {$xr + 1.3}] [expr {$foot_y - 5.16}]
via1 [expr {$xr + 1.1}] [expr {$foot_y - 5.275}]
via1 [expr {$xr + 1.1}] $high
vwire metal2 [expr {$xr + 1.1}] [expr {$foot_y - 5.275}] $high 0.4

# en at XREN's lower end
via1 $xr [expr {$ye + 12.2}]
rect metal2 [expr {$xr-0.2}] [expr {$ye + 10.8}] [expr {$xr+0.2}] [expr {$ye + 12.39}]

# PORTS
rect metal4 -47.5 [expr {$vss_y - 1.5}] 47.5 [expr {$vss_y + 1.5}]
label_at vss metal4 0 $vss_y
rect metal4 -47.5 [expr {$vdd_y - 1.5}] 47.5 [expr {$vdd_y + 1.5}]
label_at vdd metal4 0 $vdd_y
label_at vg metal2 -13.2 -100.0
label_at en metal2 $xr [expr {$ye + 11.2}]
foreach side {-1 1} name {outp outn} {
    rect metal4 [expr {$side*1.0}] [expr {$c1a_y + $c1_w/2.0 + 1.5}] [expr {$side*46.8}] [expr {$c1a_y + $c1_w/2.0 + 3.5}]
    label_at $name metal4 [expr {$side*30.0}] [expr {$c1a_y + $c1_w/2.0 + 2.5}]
}

gds write build/layout/colpitts_core.gds
if {![info exists ::keep_open]} { quit -noprompt }
