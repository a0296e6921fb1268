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
# ring tap up to metal2
proc tap {x y} {
    rect locali [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect metal1 [expr {$x-0.145}] [expr {$y-0.205}] [expr {$x+0.145}] [expr {$y+0.205}]
    via1 $x $y
}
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
# two equal cells, XRX1B as five equal segments, XRENB as five and XRDNB as ten
# equal segments in series.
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
set bias_l 1.0

set pair [device pair sky130_fd_pr__nfet_01v8_lvt w $pair_w l 0.15 nf $pair_nf]
set cross [device cross sky130_fd_pr__nfet_01v8_lvt w $cross_w l 0.15 nf $cross_nf]
set tail [device tail sky130_fd_pr__nfet_01v8_lvt w $tail_w l 0.5 nf $tail_nf viagb 100]
set c1 [device c1 sky130_fd_pr__cap_mim_m3_1 w $c1_w l $c1_w]
set cc [device cc sky130_fd_pr__cap_mim_m3_1 w $cc_w l $cc_w]
set c2 [device c2 sky130_fd_pr__cap_mim_m3_1 w $c2_w l $c2_w]
set ct [device ct sky130_fd_pr__cap_mim_m3_1 w $ct_w l $ct_w]
set rb [device rb sky130_fd_pr__res_high_po_0p35 l $bias_l]
set diode [device diode sky130_fd_pr__nfet_01v8_lvt w 30 l 0.5 nf 1]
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
set vg_y -100.0
set vgc_y -102.0
set vbxt_y -104.0
set vbxf_y -106.0
set nbf_y -108.0
set nb_y -112.8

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
    vwire metal2 $x [expr {$pair_y + 12.775}] [expr {$vgc_y - 0.4}] 0.4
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
    place $rb $x -23.0
    via1 $x -24.5
    vwire metal2 $x -24.5 $vbxf_y 0.4
    via2 $x $vbxf_y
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
# XMN6 stands beside XM5, its gate and drain on a short strap of their own.
set xd 10.85
place $diode $xd -95.0
rect metal1 10.1 [expr {$tail_y - 30.39}] 12.1 [expr {$tail_y - 30.16}]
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
rect metal1 -12.0 [expr {$bias_y + 10.16}] 0.3 [expr {$bias_y + 10.39}]
via1 -11.8 [expr {$bias_y + 10.275}]
vwire metal2 -11.8 [expr {$bias_y + 10.275}] $vg_y 0.4
via2 -11.8 $vg_y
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
rect metal3 -5.5 [expr {$vbx_y-0.3}] 2.25 [expr {$vbx_y+0.3}]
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

# BIAS TRACKS
# vg, vgc, vbx, vbxf, nbf and nb leave the core on metal3 for the quiet bias
# right of the capacitor column, and g6 follows below them.
via2 13.2 $vgc_y
hwire metal3 -11.8 74.68 $vg_y 0.6
hwire metal3 13.2 77.72 $vgc_y 0.6
hwire metal3 -14.9 82.52 $vbxf_y 0.6

# vbx passes under g6's riser on metal2
hwire metal3 2.25 15.4 $vbx_y 0.6
via2 15.4 $vbx_y
vwire metal2 15.4 $vbx_y $vbxt_y 0.4
via2 15.4 $vbxt_y
hwire metal3 15.4 79.48 $vbxt_y 0.6

# nbf from XM5's gate strap, nb from the mirror's drain wire
set yt [expr {$tail_y - 30.275}]
via1 -9.35 $yt
via2 -9.35 $yt
vwire metal3 -9.35 $yt $nbf_y 0.6
hwire metal3 -9.35 57.4 $nbf_y 0.6
via2 11.45 $nb_y
hwire metal3 11.45 71.47 $nb_y 0.6
hwire metal3 16.5 62.4 $yg 0.6

# QUIET BIAS
# The filter resistors, switches and done delay stand right of the core's
# capacitor column, below their own column of plates. Metal3 runs across and
# metal2 down, so nets cross only between those two layers.
set lp [device lp sky130_fd_pr__pfet_01v8 w 0.42 l 20]
set sg [device sg sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 1]
set sx [device sx sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 1]
set sb [device sb sky130_fd_pr__nfet_01v8_lvt w 6 l 0.15 nf 2]
set sbd [device sbd sky130_fd_pr__nfet_01v8_lvt w 3.5 l 0.15 nf 1]
set in1 [device in1 sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1]
set ip1 [device ip1 sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1]
set in4 [device in4 sky130_fd_pr__nfet_01v8 w 0.42 l 4 nf 1]
set ip4 [device ip4 sky130_fd_pr__pfet_01v8 w 0.84 l 4 nf 1]
set rdn [device rdn sky130_fd_pr__res_high_po_0p35 l 2]
set rdnb [device rdnb sky130_fd_pr__res_high_po_0p35 l 15]
set plate [device plate sky130_fd_pr__cap_mim_m3_1 w 28.3 l 28.3]
set cd [device cd sky130_fd_pr__cap_mim_m3_1 w 22 l 22]

# channel ends of a long pfet, a via1 beyond each
proc long_ends {x y} {
    rect metal1 [expr {$x-10.6}] [expr {$y-0.19}] [expr {$x-10.03}] [expr {$y+0.19}]
    rect metal1 [expr {$x+10.03}] [expr {$y-0.19}] [expr {$x+10.6}] [expr {$y+0.19}]
    via1 [expr {$x-10.47}] $y
    via1 [expr {$x+10.47}] $y
}

# LONG PFETS
# XRF, XRG3, XRG2, XRG1 and XRX in one column, each in its own well. Their
# gates are on vss through the metal2 column at x = lx.
set lx 61.0
set lxl [expr {$lx - 10.47}]
set lxr [expr {$lx + 10.47}]
foreach y {-112.0 -116.0 -120.0 -124.0 -128.0} {
    place $lp $lx $y
    long_ends $lx $y
    via1 $lx [expr {$y + 0.53}]
}
vwire metal2 $lx -111.47 $vss_y 0.4
stack24 $lx $vss_y

# XRF: nbf to nb, well on nb
via2 $lxl $nbf_y
vwire metal2 $lxl $nbf_y -112.0 0.4
via2 $lxr $nb_y
vwire metal2 $lxr $nb_y -112.0 0.4
tap 69.0 -110.96
vwire metal2 69.0 -110.96 $nb_y 0.4
via2 69.0 $nb_y

# XRG3 to XRG1: vgc, rg2, rg1, vg; the three wells on vg, joined by li
via2 48.9 $vgc_y
vwire metal2 48.9 $vgc_y -116.0 0.4
hwire metal2 48.9 $lxl -116.0 0.4
vwire metal2 $lxr -116.0 -120.0 0.4
vwire metal2 $lxl -120.0 -124.0 0.4
foreach x {55.0 67.0} {
    rect locali [expr {$x-0.2}] -118.9 [expr {$x+0.2}] -117.1
    rect locali [expr {$x-0.2}] -122.9 [expr {$x+0.2}] -121.1
}
tap 67.5 -125.04
via2 73.4 $vg_y
vwire metal2 73.4 $vg_y -125.04 0.4
hwire metal2 $lxr 73.4 -124.0 0.4
hwire metal2 67.5 73.4 -125.04 0.4

# XRX: vbxf to vbx, well on vbx
via2 48.3 $vbxf_y
vwire metal2 48.3 $vbxf_y -128.0 0.4
hwire metal2 48.3 $lxl -128.0 0.4
tap 66.0 -129.04
hwire metal2 66.0 $lxr -129.04 0.4
vwire metal2 $lxr -129.04 -127.0 0.4
via2 $lxr -127.0
hwire metal3 $lxr 79.48 -127.0 0.6

# SWITCHES
# XSG, XSGD, XSX and XSXD in one well on vdd. Each pair's drains are joined
# on metal1, swl reaches the switches' gates below them and swb the dummies'
# above them.
set ys -114.0
foreach x {75.0 77.4 79.8 82.2} def [list $sg $sx $sx $sx] {
    place $def $x $ys
}
rect nwell 73.85 -117.09 83.35 -110.91
rect metal1 75.205 [expr {$ys-0.15}] 77.835 [expr {$ys+0.15}]
rect metal1 80.005 [expr {$ys-0.15}] 82.635 [expr {$ys+0.15}]
foreach x {74.68 77.72 79.48 82.52} y [list $vg_y $vgc_y $vbxt_y $vbxf_y] {
    via1 $x $ys
    via2 $x $y
    vwire metal2 $x $y $ys 0.4
}
vwire metal2 79.48 $ys -127.0 0.4
via2 79.48 -127.0

# swl under XSG and XSX, swb over XSGD and XSXD
rect metal1 74.845 -116.435 75.155 -116.88
rect metal1 79.645 -115.435 79.955 -116.88
rect metal1 74.845 -117.12 79.955 -116.88
via1 78.6 -117.0
vwire metal2 78.6 -117.0 -118.0 0.4
via2 78.6 -118.0
rect metal1 77.245 -112.7 77.555 -111.95
rect metal1 82.045 -112.7 82.355 -111.95
rect metal1 77.245 -112.19 84.2 -111.95
via1 84.0 -112.07
via2 84.0 -112.07

# well tap to the vdd column on the right
tap 83.09 $ys
rect metal1 83.09 [expr {$ys-0.2}] 85.95 [expr {$ys+0.2}]
via1 85.8 $ys

# DEEP N-WELL
# XSB and XSBD sit in a p-well on nb, inside a deep n-well whose ring is on
# vdd, so that every junction on nbf faces nb.
rect dnwell 50.0 -150.8 59.8 -138.2
rect nwell 49.6 -151.2 60.2 -149.77
rect nwell 49.6 -139.23 60.2 -137.8
rect nwell 49.6 -151.2 51.03 -137.8
rect nwell 58.77 -151.2 60.2 -137.8
rect pwell 51.03 -149.77 58.77 -139.23
rect nsd 52.0 -138.75 59.0 -138.25
rect nsc 52.2 -138.585 58.8 -138.415
rect locali 52.0 -138.67 59.0 -138.33
rect mcon 52.2 -138.585 58.8 -138.415
rect metal1 52.0 -138.7 59.0 -138.3
via1 55.5 -138.5
place $sb 53.5 -144.5
place $sbd 56.5 -144.5

# nb on XSB's outer drains and the p-well, nbf on its inner drain and XSBD
via2 51.8 $nb_y
vwire metal2 51.8 $nb_y -146.0 0.4
hwire metal2 51.8 54.17 -146.0 0.4
via1 53.02 -146.0
via1 53.98 -146.0
tap 52.45 -144.5
hwire metal2 51.8 52.45 -144.5 0.4
via1 53.5 -143.0
via1 56.28 -143.5
via1 56.72 -145.5
rect metal2 56.09 -145.69 56.91 -142.8
hwire metal2 53.5 57.4 -143.0 0.4
via2 57.4 $nbf_y
vwire metal2 57.4 $nbf_y -143.0 0.4

# sw on XSB's two gates, swl on XSBD's
rect metal1 53.115 -149.09 53.405 -147.66
via1 53.26 -148.9
via2 53.26 -148.9
rect metal1 53.595 -141.34 53.885 -139.91
via1 53.74 -140.1
via2 53.74 -140.1
hwire metal3 52.5 53.74 -140.1 0.6
hwire metal3 52.5 53.26 -148.9 0.6
vwire metal3 52.5 -140.1 -153.0 0.6
rect metal1 56.355 -142.59 56.645 -141.26
via1 56.5 -141.45
via2 56.5 -141.45

# unused gate contacts, grown to the least first-metal area
foreach {x y d} {52.3 -164.185 -1 52.3 -159.76 1 55.3 -163.215 1 75.0 -111.68 1 77.4 -115.32 -1 79.8 -112.68 1 82.2 -115.32 -1 56.5 -146.525 -1} {
    rect metal1 [expr {$x-0.145}] [expr {$y-0.115+min($d,0)*0.2}] [expr {$x+0.145}] [expr {$y+0.115+max($d,0)*0.2}]
}

# VDD
via2 55.5 -110.0
vwire metal2 55.5 -110.0 -138.5 0.4
hwire metal3 55.5 85.8 -110.0 0.6
via2 85.8 -110.0
vwire metal2 85.8 -110.0 -178.5 0.4
stack24 85.8 -178.5

# DIVIDER
# XRDNB is ten segments in series, joined at alternate ends: dng at the first
# one's lower end, vss at the last one's.
set ry -144.5
set rk {}
for {set k 0} {$k < 10} {incr k} { lappend rk [expr {64.8 + 2.2*$k}] }
foreach x $rk { place $rdnb $x $ry }
set rtop [expr {$ry + 8.5}]
set rbot [expr {$ry - 8.5}]
foreach {a b y} [list 0 1 $rtop 1 2 $rbot 2 3 $rtop 3 4 $rbot 4 5 $rtop 5 6 $rbot 6 7 $rtop 7 8 $rbot 8 9 $rtop] {
    rect metal1 [expr {[lindex $rk $a]-0.125}] [expr {$y-0.2}] [expr {[lindex $rk $b]+0.125}] [expr {$y+0.2}]
}
set r0 [lindex $rk 0]
set r9 [lindex $rk 9]
via1 $r0 $rbot
vwire metal2 $r0 $rbot -155.5 0.4
via2 $r0 -155.5
via1 $r9 $rbot
vwire metal2 $r9 $rbot -165.6 0.4
via2 $r9 -165.6

# XRDN: done at its lower end, dng at its upper end
set dx 48.9
place $rdn $dx -160.0
hwire metal3 $dx $r0 -155.5 0.6
via2 $dx -155.5
vwire metal2 $dx -155.5 -158.0 0.4
via1 $dx -158.0
via1 $dx -162.0

# INVERTERS
# One row from dng to swb: XIDN and XIDP, XDLN, then the three long inverters.
# Sources reach g6 above the pfets on metal1 and vss below the nfets on metal3,
# and each output meets the next gate on metal1 between the rows.
set yp -160.5
set yn -163.7
set yq -162.3
set g6r -158.3
set vsr -165.6
set ix {52.3 59.5 67.0 74.0}
place $ip1 52.3 $yp
place $in1 52.3 $yn
place $in1 55.3 $yn
foreach x [lrange $ix 1 end] {
    place $ip4 $x $yp
    place $in4 $x $yn
}
rect nwell 51.245 -162.015 76.98 -158.985
hwire metal1 50.4 76.0 $g6r 0.3
hwire metal3 51.0 $r9 $vsr 0.6

# each inverter: gate, drain, and sources
foreach x $ix half {0.145 1.0 1.0 1.0} s {0.22 2.145 2.145 2.145} {
    rect metal1 [expr {$x-$half}] [expr {$yn+0.37}] [expr {$x+$half}] [expr {$yp-0.625}]
    set xd [expr {$x+$s}]
    via1 $xd $yp
    via1 $xd $yn
    vwire metal2 $xd $yn $yp 0.4
    set xs [expr {$x-$s-0.6}]
    rect metal1 [expr {$xs-0.14}] [expr {$yp-0.19}] [expr {$x-$s+0.1}] [expr {$yp+0.19}]
    rect metal1 [expr {$xs-0.14}] $yp [expr {$xs+0.14}] $g6r
    rect metal1 [expr {$xs-0.14}] [expr {$yn-0.19}] [expr {$x-$s+0.1}] [expr {$yn+0.19}]
    rect metal1 [expr {$xs-0.14}] $yn [expr {$xs+0.14}] $vsr
    via1 $xs $vsr
    via2 $xs $vsr
}

# XDLN: dly on its right drain, vss on its left, doneb on its gate
rect metal1 54.48 [expr {$yn-0.19}] 55.18 [expr {$yn+0.19}]
rect metal1 54.46 $yn 54.74 $vsr
via1 54.6 $vsr
via2 54.6 $vsr
via1 55.52 $yn

# links between the rows: dng into the first gate, then dly, sw and swl
hwire metal1 51.6 52.3 $yq 0.24
via1 51.7 $yq
via2 51.7 -155.5
vwire metal2 51.7 -155.5 $yq 0.4
vwire metal2 55.52 $yn $yq 0.4
via1 55.52 $yq
hwire metal1 55.52 58.5 $yq 0.24
foreach a {61.645 69.145} b {66.0 73.0} {
    via1 $a $yq
    hwire metal1 $a $b $yq 0.24
}

# outputs: sw to XSB, swl to XSBD and the switches, swb to the dummies
vwire metal2 61.645 $yp -153.0 0.4
via2 61.645 -153.0
hwire metal3 52.5 61.645 -153.0 0.6
vwire metal2 69.145 $yp -153.0 0.4
via2 69.145 -153.0
vwire metal3 69.145 -153.0 -118.0 0.6
hwire metal3 56.5 69.145 -141.45 0.6
hwire metal3 69.145 78.6 -118.0 0.6
vwire metal2 76.145 $yp -156.0 0.4
via2 76.145 -156.0
hwire metal3 76.145 84.0 -156.0 0.6
vwire metal3 84.0 -156.0 -112.07 0.6

# XDLP below the row: g6 to dly, gate on doneb, well on vdd
set dly_y -168.5
place $lp $lx $dly_y
long_ends $lx $dly_y
vwire metal2 $lxl $g6r $dly_y 0.4
via1 $lxl $g6r
via2 62.4 $yg
vwire metal2 62.4 $yg $g6r 0.4
via1 62.4 $g6r
vwire metal2 52.52 $yn -167.97 0.4
via1 52.52 -167.97
rect metal1 55.155 -167.9 55.445 [expr {$yn-0.37}]
vwire metal2 55.52 $yn -171.0 0.4
hwire metal2 55.52 $lxr -171.0 0.4
vwire metal2 $lxr -171.0 $dly_y 0.4
tap 52.5 -169.54
vwire metal2 52.5 -169.54 -178.5 0.4
stack24 52.5 -178.5

# the row's well to the vdd column
tap 76.715 $yp
rect metal1 76.715 [expr {$yp-0.2}] 85.95 [expr {$yp+0.2}]
via1 85.8 $yp

# PLATES
# XCX1, XCX0, XCG1, XCG0 and XCD in one column. vbxf and vgc climb the left
# edge on metal4, dly comes down the right edge, and the bottom plates are
# joined on metal3 and reach vss down the strip of bottom-plate contacts.
set px 66.0
foreach y {-82.45 -52.55 -22.65 7.25} { place $plate $px $y }
place $cd $px 34.0
rect metal4 77.43 21.7 81.06 22.3
rect metal4 77.43 21.7 77.91 23.0
rect metal4 55.0 -68.9 75.0 -66.1
rect metal4 55.0 -9.1 75.0 -6.3
via3 49.7 $vbxf_y
vwire metal4 49.7 $vbxf_y -90.7 0.6
rect metal4 49.4 -91.0 52.0 -90.4
via3 48.5 $vgc_y
vwire metal4 48.5 $vgc_y -30.0 0.6
rect metal4 48.2 -30.3 52.0 -29.7
rect metal4 80.58 $vsr 81.06 22.3
via3 80.8 $vsr
rect metal4 74.0 44.6 75.0 46.2
rect metal4 74.0 45.6 82.8 46.2
vwire metal4 82.5 45.9 -99.0 0.6
via3 82.5 -99.0
hwire metal3 63.2 82.5 -99.0 0.6
via2 63.2 -99.0
vwire metal2 63.2 -99.0 -171.0 0.4

# PORTS
rect metal4 -47.5 [expr {$vss_y - 1.5}] 86.5 [expr {$vss_y + 1.5}]
label_at vss metal4 0 $vss_y
rect metal4 -47.5 [expr {$vdd_y - 1.5}] 86.5 [expr {$vdd_y + 1.5}]
label_at vdd metal4 0 $vdd_y
label_at vg metal2 -11.8 -115.0
label_at done metal2 48.9 -162.0
label_at en metal2 $xr [expr {$ye + 11.2}]
foreach side {-1 1} name {outp outn} {
    rect metal4 [expr {$side*1.0}] [expr {$c1a_y + $c1_w/2.0 + 1.5}] [expr {$side*46.8}] [expr {$c1a_y + $c1_w/2.0 + 3.5}]
    label_at $name metal4 [expr {$side*30.0}] [expr {$c1a_y + $c1_w/2.0 + 2.5}]
}

gds write build/layout/colpitts_core.gds
if {![info exists ::keep_open]} { quit -noprompt }
