# lna_match: the matching stage of the Libnac LNA (Cin, M1 with its cascode M1c, RL, Rf + Cf,
# Rgb, Cy), drawn with the kit's Magic device generators and wired with plain rectangles.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/lna_match.tcl build/gds/lna_match.gds
# Ports (order of the schematic xschem/lna_match.sch): rfin x y ld vbn vbc vss.
# Floor plan (um, origin at the lower left): Cin (4 x 4 units) fills the lower left, Cf (4 x 2)
# the upper left, Rf stands in the gap between them on their east columns' plate stubs. The
# east column holds the M1/M1c stack beside Cin's top row (x short), RL and Cy above it beside
# Cf (y short), Rgb below it, and a wide vss line from the stack down to the vss strap.
set out [lindex $argv end]

# ---- sizes -----------------------------------------------------------------------------------
set wf    6.5    ;# finger width of M1 and M1c (35 x 6.5 = 227.5 um each, as the schematic)
set nf    35     ;# fingers: gm1 35 mS at 3.5 mA with L 0.15 (architecture budget)
set lg    0.15   ;# gate length, minimum: least Cgs on x for the gm
set cu    30     ;# MIM unit side: the kit's largest, least perimeter per pF
set rl_l  2.25   ;# RL 5.73 x 2.25 um res_high_po, about 200 ohm with its heads
set rf_l  4.1    ;# Rf 5.73 x 4.1 um, about 305 ohm
set rgb_l 41.3   ;# Rgb 0.69 x 41.3 um, 20 kohm: its noise under 1% of the source's
set cy_w  7      ;# Cy 7 x 7 um MIM, 0.1 pF on y
set sdm   "40"   ;# percent of a signal strip's length under metal1 (m1d, y): less strip-to-strip C

# ---- placement anchors (um) ------------------------------------------------------------------
set x0    5.0    ;# west edge of the metal3 plates: 4.4 um from the ring, out of most of its fringe
set ex    [expr $x0+131.04]   ;# east edge of the plates (4 unit columns of 33.06 um, less a gap)
set cinx  [expr $x0+65.52]    ;# Cin centre; its metal3 runs y 4.5 .. 129.7
set ciny  67.1
set cfy   173.0  ;# Cf centre; its metal3 runs y 142.0 .. 204.0 (12.3 um gap over Cin for Rf)
set H     209.0  ;# cell height: Cf's top plate edge + 4.4 um to the ring + the ring
set cols  {-50.32 -17.26 15.8 48.86}  ;# unit column centres of both arrays, from their centre
set col3  [expr $cinx+48.86]          ;# east column: Rf between Cin's and Cf's plate stubs
set rfy   136.0  ;# Rf centre y: its vias clear both bottom plates by 2.3 um
set Xs    [expr $ex+12.96]  ;# stack centre: its x via column 2 um clear of Cin's rfin plate
set Y1    120.0  ;# M1 centre: its gate strap level meets x's metal5 bus over Cin's top row
set Y2    128.08 ;# M1c centre: M1's half height 3.69 + 0.70 gap + 3.69
set W     [expr $Xs+11.5]   ;# cell width: the stack, its gate links and the east pins
set ke    [expr $Xs+9.4]    ;# x of the metal1 links east of the stack (0.5 um wide)
set rlx   [expr $Xs-6.0]    ;# RL centre, just above the stack's y bus
set rly   138.0
set cyx   [expr $Xs+4.7]    ;# Cy centre, beside RL
set cyy   138.5
set rgbx  [expr $Xs+7.5]    ;# Rgb centre, under the stack's east end (x on top, vbn below)
set rgby  91.24

# ---- helpers ---------------------------------------------------------------------------------
proc r {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
# one kit generator call into its own cell
proc dev {cell kind params} {
    load $cell
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {k v} $params {dict set p $k $v}
    sky130::sky130_fd_pr__${kind}_draw $p
}
proc place {cell x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}
# one side of a tap ring, 0.17 um wide, contacts 0.48 um short of the corners as in the kit's
# own rings; with metal1 over it when full
proc side {x1 y1 x2 y2 full} {
    r psubdiff $x1 $y1 $x2 $y2
    r locali $x1 $y1 $x2 $y2
    if {$x2-$x1 > $y2-$y1} {set c [list [expr $x1+0.48] $y1 [expr $x2-0.48] $y2]} \
    else {set c [list $x1 [expr $y1+0.48] $x2 [expr $y2-0.48]]}
    r psubdiffcont {*}$c
    if {$full} {
        r viali {*}$c
        r metal1 [expr $x1-0.03] [expr $y1-0.03] [expr $x2+0.03] [expr $y2+0.03]
    }
}
proc ring {x1 y1 x2 y2 full} {
    side $x1 $y1 $x2 [expr $y1+0.17] $full
    side $x1 [expr $y2-0.17] $x2 $y2 $full
    side $x1 $y1 [expr $x1+0.17] $y2 $full
    side [expr $x2-0.17] $y1 $x2 $y2 $full
}
# stacked vias from metal1 up to metal<top> over a w x h rectangle centred at (cx, cy)
proc stack {cx cy w h top} {
    foreach v [lrange {via1 via2 via3 via4} 0 [expr $top-2]] {
        r $v [expr $cx-$w/2.0] [expr $cy-$h/2.0] [expr $cx+$w/2.0] [expr $cy+$h/2.0]
    }
}
proc pin {name layer x1 y1 x2 y2 idx} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $idx
}

# ---- devices: one generator call each --------------------------------------------------------
# Strips of M1 and M1c alternate: even ones are m1d (M1 drain, M1c source), odd ones vss under
# M1 and y over M1c. The generator calls even strips drains. vss keeps metal1 over its whole
# strip (least source resistance); m1d and y get metal1 over 40% only, at the end where their
# via is, so no two signal strips face each other in metal1.
set mos [list w $wf l $lg nf $nf guard 0]                     ;# one ring is drawn around both
dev lna_match_m1  nfet_01v8 [concat $mos viadrn -$sdm viasrc 100]
dev lna_match_m1c nfet_01v8 [concat $mos viadrn +$sdm viasrc -$sdm]
dev lna_match_cin cap_mim_m3_1 [list w $cu l $cu nx 4 ny 4]      ;# 16 units, 29 pF
dev lna_match_cf  cap_mim_m3_1 [list w $cu l $cu nx 4 ny 2]      ;# 8 units, 15 pF
dev lna_match_cy  cap_mim_m3_1 [list w $cy_w l $cy_w]
dev lna_match_rl  res_high_po_5p73 [list l $rl_l]
dev lna_match_rf  res_high_po_5p73 [list l $rf_l]
dev lna_match_rgb res_high_po_0p69 [list l $rgb_l]

load lna_match
place lna_match_cin $cinx $ciny
place lna_match_cf  $cinx $cfy
place lna_match_m1  $Xs $Y1
place lna_match_m1c $Xs $Y2
place lna_match_rf  $col3 $rfy
place lna_match_rl  $rlx $rly
place lna_match_cy  $cyx $cyy
place lna_match_rgb $rgbx $rgby

# ---- wiring ----------------------------------------------------------------------------------
# Bottom plates: one metal3 sheet per array, gaps filled (less edge, less C to substrate)
r metal3 $x0 4.5 $ex 129.7                          ;# Cin bottom plate: rfin
r metal3 $x0 142.0 $ex 204.0                        ;# Cf bottom plate: y
r metal3 0 66.6 $x0 67.6                            ;# rfin out to the west edge

# Top plates: unit columns joined by metal5 over the plates themselves (no C added to x, fx).
# x's bus runs on over M1 to the east edge: M2's gate (lna_cancel) sees no gate strap in series.
foreach c $cols {
    set cx [expr $cinx+$c]
    r via4 [expr $cx-0.6] [expr $Y1-1.4] [expr $cx+0.6] [expr $Y1+1.4]
    r via4 [expr $cx-0.6] [expr $cfy+15.2] [expr $cx+0.6] [expr $cfy+16.4]
}
set xw [expr $cinx-51.32]
r metal5 $xw [expr $Y1-1.7] [expr $Xs-9.0] [expr $Y1+1.7]        ;# x over Cin, 2 vias a column
r metal5 [expr $Xs-9.0] [expr $Y1-1.0] $W [expr $Y1+1.0]         ;# x over M1 to the east pin
r metal5 $xw [expr $cfy+14.8] [expr $col3+1.0] [expr $cfy+16.8]  ;# fx

# Rf from Cin's east top stub (x) to Cf's east bottom stub (fx)
r metal4 [expr $col3-0.26] 130.0 [expr $col3+0.26] 133.4
stack $col3 132.8 1.2 1.2 4
r metal4 [expr $col3-0.26] 138.6 [expr $col3+0.26] 141.7
stack $col3 139.2 1.2 1.2 4

# Gates: the generator contacts alternate fingers at one end only (no room at L 0.15). A poly
# bar across the finger ends, top and bottom, takes a contact over each finger end the
# generator left bare, so every finger is contacted at both ends; metal1 straps join them.
foreach yc [list $Y1 $Y2] {
    foreach s {1 -1} {
        set a [expr $yc+$s*3.36]; set b [expr $yc+$s*3.69]
        r poly [expr $Xs-8.325] [expr min($a,$b)] [expr $Xs+8.325] [expr max($a,$b)]
        set a [expr $yc+$s*3.44]; set b [expr $yc+$s*3.61]
        set ca [expr min($a,$b)]; set cb [expr max($a,$b)]
        r locali [expr $Xs-8.325] $ca [expr $Xs+8.325] $cb
        for {set k [expr {$s > 0 ? 0 : 1}]} {$k < $nf} {incr k 2} {
            set xk [expr $Xs-8.16+0.48*$k]
            r pc [expr $xk-0.085] $ca [expr $xk+0.085] $cb
            r viali [expr $xk-0.085] $ca [expr $xk+0.085] $cb
        }
        set a [expr $yc+$s*3.41]; set b [expr $yc+$s*3.64]
        set w [expr {$yc == $Y1 ? $Xs-11.0 : $Xs-8.515}]
        r metal1 $w [expr min($a,$b)] [expr $ke+0.5] [expr max($a,$b)]
    }
}
r metal1 [expr $Xs-11.0] [expr $Y1-3.64] [expr $Xs-9.4] [expr $Y1+3.64] ;# x: M1's straps joined
stack [expr $Xs-10.2] $Y1 1.2 2.8 5                               ;# up to the metal5 bus
stack [expr $ke+0.6] $Y1 1.2 1.2 5                                ;# and at their east ends
r metal1 $ke 113.0 [expr $ke+0.5] [expr $Y1+3.64]                 ;# x: joined east, to Rgb
r metal1 [expr $rgbx-0.3] 113.0 [expr $ke+0.5] 113.6
r metal1 $ke [expr $Y2-3.64] [expr $ke+0.5] 133.8                 ;# vbc: M1c's straps joined

# Source/drain strips (strip i at Xs - 8.4 + 0.48 i) through via1 to short metal2 jumpers
for {set i 0} {$i <= $nf} {incr i} {
    set xi [expr $Xs-8.4+0.48*$i]; set xa [expr $xi-0.13]; set xb [expr $xi+0.13]
    if {$i % 2 == 0} {
        r via1 $xa [expr $Y1+2.0] $xb [expr $Y1+3.1]        ;# M1 drain ...
        r via1 $xa [expr $Y2-3.1] $xb [expr $Y2-2.0]        ;# ... to M1c source: m1d
        r metal2 $xa [expr $Y1+2.0] $xb [expr $Y2-2.0]
    } else {
        r via1 $xa [expr $Y1-3.1] $xb [expr $Y1-2.0]        ;# M1 source to the vss bus
        r metal2 $xa [expr $Y1-5.0] $xb [expr $Y1-2.0]
        r via1 $xa [expr $Y2+2.0] $xb [expr $Y2+3.1]        ;# M1c drain to the y bus
        r metal2 $xa [expr $Y2+2.0] $xb [expr $Y2+4.6]
    }
}
r metal2 [expr $Xs-8.53] [expr $Y1+2.0] [expr $Xs+8.53] [expr $Y1+2.4] ;# m1d jumpers joined
r metal2 [expr $Xs-8.53] [expr $Y1-5.0] [expr $Xs+8.7] [expr $Y1-3.9]  ;# vss bus under M1
r metal2 [expr $ex+0.96] [expr $Y2+4.0] $W [expr $Y2+4.6]             ;# y bus, to the east edge
r via2 [expr $ex+0.96] [expr $Y2+4.0] [expr $ex+1.96] [expr $Y2+4.6]  ;# and up to Cf's plate
r metal3 [expr $ex+0.96] [expr $Y2+4.0] [expr $ex+1.96] 142.6
r metal3 [expr $ex-1.04] 141.6 [expr $ex+1.96] 142.6

# vss: the strap along the bottom edge, tap rings, the wide line from the stack to the strap
r metal1 0 0 $W 2.0
r metal2 0 0 $W 2.0
r via1 0.8 0.6 [expr $W-0.8] 1.6
ring 0.4 0.4 [expr $W-0.4] [expr $H-0.4] 1                       ;# around the whole stage
ring [expr $Xs-9.085] [expr $Y1-4.4] [expr $Xs+9.085] [expr $Y2+4.92] 0  ;# around M1/M1c
r viali [expr $Xs-8.0] [expr $Y1-4.4] [expr $Xs+8.0] [expr $Y1-4.23]     ;# its lower side
r metal1 [expr $Xs-8.0] [expr $Y1-4.6] [expr $Xs+8.0] [expr $Y1-4.05]    ;# tied to the bus
r via1 [expr $Xs-7.9] [expr $Y1-4.45] [expr $Xs+7.9] [expr $Y1-4.15]
foreach m {metal2 metal3 metal4} {r $m [expr $Xs-7.5] 0 [expr $Xs+5.5] [expr $Y1-5.0]}
foreach v {via2 via3} {
    r $v [expr $Xs-7.0] 0.6 [expr $Xs+5.0] 1.6
    r $v [expr $Xs-7.0] [expr $Y1-7.4] [expr $Xs+5.0] [expr $Y1-5.4]
}

# y: RL's lower head and Cy's top plate to the y bus; ld from RL's upper head to the north edge
r metal2 [expr $rlx-0.5] [expr $Y2+4.0] [expr $rlx+0.5] 136.6
r via1 [expr $rlx-2.0] 135.1 [expr $rlx+2.0] 136.6
stack $rlx 140.1 1.0 1.0 4
r metal4 [expr $rlx-0.3] 139.6 [expr $rlx+0.3] $H                 ;# ld
r metal4 [expr $cyx-1.7] [expr $Y2+4.0] [expr $cyx-0.7] 136.0      ;# Cy top plate ...
r via3 [expr $cyx-1.7] [expr $Y2+4.0] [expr $cyx-0.7] [expr $Y2+4.6]
r via2 [expr $cyx-1.7] [expr $Y2+4.0] [expr $cyx-0.7] [expr $Y2+4.6] ;# ... onto the y bus
# Cy's bottom plate (vss) to the ring's east side
r metal3 [expr $cyx+4.3] 137.0 [expr $W-0.37] 140.0
r metal1 [expr $W-1.4] 137.0 [expr $W-0.37] 140.0
r via2 [expr $W-1.3] 137.3 [expr $W-0.5] 139.7
r via1 [expr $W-1.3] 137.3 [expr $W-0.5] 139.7

# east pins on metal2: vbn (Rgb's lower head), y (the bus above), vbc; x is on metal5
r metal1 [expr $rgbx-0.3] 69.3 [expr $ke+0.5] 69.9
foreach {y1 y2} [list 69.3 69.9 133.2 133.8] {
    r via1 $ke $y1 [expr $ke+0.5] $y2
    r metal2 $ke $y1 $W $y2
}

# ---- labels: every port on metal in the top cell, at the cell edge ---------------------------
pin rfin metal3 0 66.6 0.4 67.6 1
pin x    metal5 [expr $W-0.4] [expr $Y1-1.0] $W [expr $Y1+1.0] 2
pin y    metal2 [expr $W-0.4] [expr $Y2+4.0] $W [expr $Y2+4.6] 3
pin ld   metal4 [expr $rlx-0.3] [expr $H-0.4] [expr $rlx+0.3] $H 4
pin vbn  metal2 [expr $W-0.4] 69.3 $W 69.9 5
pin vbc  metal2 [expr $W-0.4] 133.2 $W 133.8 6
pin vss  metal2 0 0 $W 2.0 7

select top cell
puts "lna_match: bounding box [box values] (internal units of 5 nm)"
gds write $out
quit -noprompt
