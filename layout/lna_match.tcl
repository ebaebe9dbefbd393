# lna_match: the matching stage of the Libnac LNA (Cin, M1 with its cascode M1c, RL, Rf + Cf,
# Rgb), drawn with the kit's Magic device generators and wired with plain rectangles.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/lna_match.tcl build/gds/lna_match.gds
# It writes the GDS and, beside it, lna_match.em: the segments that carry DC current, for the
# electromigration bench (one line a segment: path layer x1 y1 x2 y2 flow current share).
# Ports (order of the schematic xschem/lna_match.sch): rfin x y ld vbn vbc vss.
# Floor plan (um; the cell's lower left is at (0, yb), the vss strap's edge): Cin (4 x 2
# stacked sites) on the left, Cf (4 x 2 units of cap_mim_m3_2, drawn mirrored: bottom-plate
# contact columns on the west of each unit column) above it. x's metal5 bus runs along Cin's
# north edge, fx's along Cf's south edge, and Rf stands between the two buses. The east column
# holds the M1/M1c stack beside Cin's top row (x short), RL above it (y short), Rgb below it,
# and a wide vss line from the stack down to the vss strap.
#
# Plates (design reviews R12, R13): S11 at 2.4 GHz at ff_hot_rh is set by y's capacitance
# above all, then rfin's. Cf is cap_mim_m3_2 (metal4 bottom plate on y, 8.42 aF/um2 to
# substrate against 12.37 on metal3). Cin is the specification's cap_mim_m3_1 (metal3 bottom
# plate on rfin, its capm top plate on x through metal4) with a cap_mim_m3_2 stacked over it in
# the same footprint and in parallel (metal4 bottom plate on x, metal5 top plate on rfin): x's
# metal4 lies between rfin's metal3 and metal5, and rfin's metal3 per pF is half that of one
# layer of MIM. Each stacked site is one cell (lna_match_cin), the two generators' output
# flattened together: Magic refuses a MIM contact of one subcell under the other's plate.
# Extracted (signoff sim signoff/libnac.toml ac --corner C --samples 0, 2026-12-24): rfin to vss
# 135.5 fF (179.5 fF with Cin of cap_mim_m3_2 alone), x to vss 45.0 fF (38.7), y 98.9 fF as
# before; S11 at ff_hot_rh -9.68 dB (-9.37), NF at ff_hot 4.68 dB (4.72).
#
# Electromigration (design review R8): every strap, bus and via stack that carries DC is
# drawn at no more than 80 % of the kit's limit at 90 C (met1, met2 2.8 mA/um; met3, met4
# 6.8 mA/um; mcon 0.36 mA, via 0.29 mA, via2, via3 0.48 mA a cut) for i_m1 = 4.0 mA (the
# extraction shows 3.4-3.6 mA; sized with headroom), i.e. a limit of at least 5.0 mA for the
# whole current. i_m1 is M1's drain current, also M1c's and the cell's ld and vss current.
# The cut counts below are those of the built GDS.
set out [lindex $argv end]
set emfile [file join [file dirname $out] lna_match.em]

# ---- sizes -----------------------------------------------------------------------------------
set wf    6.5    ;# finger width of M1 and M1c (35 x 6.5 = 227.5 um each, as the schematic)
set nf    35     ;# fingers: gm1 35 mS at 3.5 mA with L 0.15 (architecture budget)
set lg    0.15   ;# gate length, minimum: least Cgs on x for the gm
set cu    30     ;# MIM unit side: the kit's largest, least perimeter per pF
set cu2w  28     ;# Cin2's width: its capm2 edge 1.36 um from Cin's bottom-plate contact
                 ;#   column (metal4 on rfin; cap2m.11 wants 1.34 um to unrelated metal4)
set cov   45     ;# percent of each top plate under its contact: Cin's (via3) on the east,
                 ;#   Cin2's (via4) on the west, so the two never cross (cap2m.8)
set rl_l  2.25   ;# RL 5.73 x 2.25 um res_high_po, about 200 ohm with its heads
set rf_l  4.1    ;# Rf 5.73 x 4.1 um, about 305 ohm
set rgb_l 41.3   ;# Rgb 0.69 x 41.3 um, 20 kohm: its noise under 1% of the source's
set sdm   "40"   ;# percent of a signal strip's length under metal1 (m1d, y): less strip-to-strip C

# ---- placement anchors (um) ------------------------------------------------------------------
# Cf's cap_mim_m3_2 array, as the generator draws it mirrored about its centre: unit columns at a
# pitch of 35.49 um (offsets below), rows at 32 um; per column metal4 from -18.09 to +15.4 um
# about the column centre, the top plate (metal5) +-14.92 um with a 1.6 um metal5 strip down
# the column, the bottom-plate contact column (metal5) at -18.2 .. -16.6 um; both strips end
# 16 um beyond the outer rows' centres, the metal4 15.4 um.
set x0    5.0    ;# west edge of Cf's array: 4.4 um from the ring, out of most of its fringe
set cinx  [expr $x0+70.09]    ;# reference for Cf's columns (Cin's former centre)
set ex    [expr $cinx+69.98]  ;# east edge of the metal4 plates (Cin's x, Cf's y)
# Cin's stacked sites (lna_match_cin, in its own coordinates): rfin's metal3 -15.93 .. 15.93,
# its metal4 contact column -15.91 .. -15.43; x's metal4 -14.47 .. 17.02 with its metal5
# contact column 15.53 .. 17.13; rfin's metal5 top plate -13.99 .. -1.33; capm -14.27 .. 15.73,
# capm2 -14.07 .. 13.93; in y +-15.2 (metal3), +-15.4 (metal4), +-15.405 (metal5 columns).
# Sites at a pitch of 34 um (x's metal4 of one site 1.07 um from the next site's rfin column)
# and 32 um in y; the east site's x metal4 ends at ex, beside the stack as before.
set sp    34.0
set sites {}
for {set k 3} {$k >= 0} {incr k -1} {lappend sites [expr $ex-17.02-$sp*$k]}
set yr0   83.9   ;# Cin's rows: the upper one where the former array's top row was
set yr1   115.9
set yb    60.0   ;# the cell's south edge: the vss strap, under Rgb's lower head (67.7)
# Cf's unit columns (2 rows each), aligned on Cin's east columns. 3 (6 units, 11 pF, 22 fF less
# on y) read S11 -9.55 dB at ff_hot_rh but -10.07 dB at ff_hot (1.5 GHz, from -10.41) and NF
# 4.75 dB there (from 4.72), on the same bench: kept at 4 (8 units, 15 pF).
set cf_nx  4
# unit column centres of a mirrored array of nx columns, from its centre (the generator's
# pitch 35.49 um; its array centre sits 1.345 um off the columns' middle)
proc mimcols {nx} {
    set l {}
    for {set k [expr $nx-1]} {$k >= 0} {incr k -1} {lappend l [expr -(($k-($nx-1)/2.0)*35.49-1.345)]}
    return $l
}
set cfx   [expr $cinx+54.58-[lindex [mimcols $cf_nx] end]]  ;# Cf centre in x
set fcols {}                          ;# Cf's columns from cinx
foreach c [mimcols $cf_nx] {lappend fcols [expr $cfx-$cinx+$c]}
set cfw   [expr $cinx+[lindex $fcols 0]-18.09]  ;# west edge of Cf's metal4
set col3  [expr $cinx+54.58]          ;# east column: Rf between the x and fx buses
set xb1   133.5  ;# x bus (metal5) 133.5 .. 135.1: 2.2 um above the top row's x columns
set xb2   [expr $xb1+1.6]
set cfy   174.8  ;# Cf centre: its strips start at 142.8, its metal4 runs 143.4 .. 206.2
set fb2   [expr $cfy-32-1.6]          ;# fx bus (metal5) 139.6 .. 141.2
set fb1   [expr $fb2-1.6]
set rfy   [expr ($xb1+$xb2+$fb1+$fb2)/4.0]  ;# Rf centre: its heads (+-3.05) under the buses
set H     [expr $cfy+32+4.4]          ;# cell height: Cf's strips + 4.4 um to the ring + the ring
set Xs    [expr $ex+12.96]  ;# stack centre: its x via column 2.1 um clear of Cin
set Y1    120.0  ;# M1 centre: its gate strap level meets x's metal5 over Cin's top row
set Y2    128.08 ;# M1c centre: M1's half height 3.69 + 0.70 gap + 3.69
set W     [expr $Xs+11.5]   ;# cell width: the stack, its gate links and the east pins
set ke    [expr $Xs+9.4]    ;# x of the metal1 links east of the stack (0.5 um wide)
set rlx   [expr $Xs+0.24]   ;# RL centred over the stack (its riser's edges midway between
set rly   138.0             ;#   y's jumpers): the y bus carries a third of i_m1 each way
set rgbx  [expr $Xs+7.5]    ;# Rgb centre, under the stack's east end (x on top, vbn below)
set rgby  91.24
set yb1   [expr $Y2+4.0]    ;# y bus (metal2) 132.08 .. 132.88, the y pin's level
set yb2   [expr $Y2+4.8]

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
proc place {cell x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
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
# one line of the electromigration sidecar: a segment of a DC path, in the top cell's um
set emlines {}
proc em {path layer x1 y1 x2 y2 flow cur share} {
    global emlines
    lappend emlines [format "%-9s %-5s %8.3f %8.3f %8.3f %8.3f  %-4s  %-5s %.4f" \
        $path $layer $x1 $y1 $x2 $y2 $flow $cur $share]
}

# ---- devices: one generator call each --------------------------------------------------------
# Strips of M1 and M1c alternate: even ones are m1d (M1 drain, M1c source), odd ones vss under
# M1 and y over M1c. The generator calls even strips drains. vss keeps metal1 over its whole
# strip (least source resistance); m1d and y get metal1 over 40% only, at the end where their
# via is, so no two signal strips face each other in metal1.
set mos [list w $wf l $lg nf $nf guard 0]                     ;# one ring is drawn around both
dev lna_match_m1  nfet_01v8 [concat $mos viadrn -$sdm viasrc 100]
dev lna_match_m1c nfet_01v8 [concat $mos viadrn +$sdm viasrc -$sdm]
# Cin 28 pF: 8 stacked sites, each cap_mim_m3_1 30 x 30 um (1.82 pF) with cap_mim_m3_2
# 28 x 30 um (1.70 pF) over it; S11 and NF at 0.4 GHz as the former 29 pF. Cin's capm is drawn
# mirrored, its bottom-plate contact column on the west; Cin2 unmirrored, 1.275 um east, its
# bottom-plate contact column (x) on the east: neither column crosses the other's plate.
dev lna_match_cin1 cap_mim_m3_1 [list w $cu l $cu ccov -$cov]
dev lna_match_cin2 cap_mim_m3_2 [list w $cu2w l $cu ccov +$cov]
load lna_match_cins
getcell lna_match_cin1 h child 0 0 parent 0um 0um
getcell lna_match_cin2 child 0 0 parent 1.275um 0um
flatten lna_match_cin
# Cf 8 units, 15 pF: cap_mim_m3_2, its bottom plate on y (y-Cf-fx-Rf-x, design review R3):
# metal4's substrate capacitance is a third less than metal3's, and y loses the most per fF
# in S11 (R12).
dev lna_match_cf  cap_mim_m3_2 [list w $cu l $cu nx $cf_nx ny 2]
dev lna_match_rl  res_high_po_5p73 [list l $rl_l]
dev lna_match_rf  res_high_po_5p73 [list l $rf_l]
dev lna_match_rgb res_high_po_0p69 [list l $rgb_l]

load lna_match
# Cin's sites unmirrored: x's metal5 contact column on the east of each, so the east site's
# column faces the stack (x short). Cf mirrored ('h'): its bottom-plate contact columns on
# the west of each unit column.
foreach sx $sites {foreach sy [list $yr0 $yr1] {place lna_match_cin $sx $sy}}
place lna_match_cf  $cfx $cfy h
place lna_match_m1  $Xs $Y1
place lna_match_m1c $Xs $Y2
place lna_match_rf  $col3 $rfy
place lna_match_rl  $rlx $rly
place lna_match_rgb $rgbx $rgby

# ---- wiring ----------------------------------------------------------------------------------
# Cf's bottom plate (y): one metal4 sheet, gaps filled (less edge, less C to substrate)
r metal4 $cfw [expr $cfy-31.4] $ex [expr $cfy+31.4]

# Cin: rfin's metal3 one sheet under all eight sites, down to the via pads below the lower row
# and out to the west edge by a 1 um strip (the rfin pin); the gap between the two rows filled
# on each layer and net: x's metal4 and metal5 column, rfin's metal4 column and metal5 plate.
# x's metal5 columns run north to the x bus, 1.6 um above their ends; rfin's top plates come
# down to it through a 4 um metal5 strip each, onto a via4 + via3 pad below the lower row
# (rfin's metal3 there, 1.7 um south of x's metal4), so rfin's two layers meet with no x
# between them.
set c3w [expr [lindex $sites 0]-15.93]; set c3e [expr [lindex $sites end]+15.93]
r metal3 $c3w 64.8 $c3e [expr $yr1+15.2]
r metal3 0 [expr $yr0-0.5] $c3w [expr $yr0+0.5]
foreach sx $sites {
    r metal4 [expr $sx-14.47] [expr $yr0+15.0] [expr $sx+17.02] [expr $yr1-15.0]    ;# x
    r metal4 [expr $sx-15.91] [expr $yr0+15.0] [expr $sx-15.43] [expr $yr1-15.0]    ;# rfin
    r metal5 [expr $sx+15.53] [expr $yr0+15.0] [expr $sx+17.13] [expr $xb1+0.1]     ;# x
    r metal5 [expr $sx-13.99] [expr $yr0+14.5] [expr $sx-1.33] [expr $yr1-14.5]     ;# rfin
    r metal5 [expr $sx-9.0] 64.8 [expr $sx-5.0] [expr $yr0-14.5]                    ;# rfin
    r metal4 [expr $sx-9.0] 64.8 [expr $sx-5.0] 66.8
    r via4 [expr $sx-8.7] 65.1 [expr $sx-5.3] 66.5
    r via3 [expr $sx-8.8] 65.0 [expr $sx-5.2] 66.6
}

# Cf's top plates (metal5): each unit column's strip reaches the fx bus along Cf's south edge,
# 1.6 um beyond the contact columns' ends (met5 spacing).
foreach c $fcols {
    set cx [expr $cinx+$c]
    r metal5 [expr $cx-0.8] [expr $fb2-0.1] [expr $cx+0.8] [expr $cfy-31.9]
}
set bw [expr [lindex $sites 0]+15.53]; set be [expr [lindex $sites end]+17.13]
r metal5 $bw $xb1 $be $xb2                                       ;# x bus over Cin's top edge
r metal5 [expr $cinx+[lindex $fcols 0]-0.8] $fb1 [expr $col3+0.8] $fb2  ;# fx bus under Cf
# x from the east site's metal5 contact column over the stack to the east pin: M2's gate (lna_cancel)
# sees no gate strap in series.
r metal5 [expr $ex-2.0] [expr $Y1-1.7] [expr $Xs-9.0] [expr $Y1+1.7]
r metal5 [expr $Xs-9.0] [expr $Y1-1.0] $W [expr $Y1+1.0]

# Rf: its lower head up to the x bus, its upper head up to the fx bus
stack $col3 [expr $rfy-3.05] 1.2 1.2 5
stack $col3 [expr $rfy+3.05] 1.2 1.2 5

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
stack [expr $Xs-10.2] $Y1 1.2 2.8 5                               ;# up to the metal5 bar
stack [expr $ke+0.6] $Y1 1.2 1.2 5                                ;# and at their east ends
r metal1 $ke 113.0 [expr $ke+0.5] [expr $Y1+3.64]                 ;# x: joined east, to Rgb
r metal1 [expr $rgbx-0.3] 113.0 [expr $ke+0.5] 113.6
r metal1 $ke [expr $Y2-3.64] [expr $ke+0.5] 133.8                 ;# vbc: M1c's straps joined

# Source/drain strips (strip i at Xs - 8.4 + 0.48 i) through via1 to short metal2 jumpers.
# Each strip carries the current of the two fingers beside it, 2/35 of i_m1 (0.23 mA at
# 4.0 mA; the end strips 1/35): 3 via1 cuts (0.87 mA, 26 %) and a 0.26 um metal2 jumper
# (0.73 mA, 31 %) at each end; the generator's metal1 over the strip holds 7 mcons (m1d, y,
# over 40 % of the strip) or 18 (vss), at least 2.5 mA (9 %). m1d's jumper runs straight up
# from M1's drain to M1c's source above it.
for {set i 0} {$i <= $nf} {incr i} {
    set xi [expr $Xs-8.4+0.48*$i]; set xa [expr $xi-0.13]; set xb [expr $xi+0.13]
    set sh [expr {($i == 0 || $i == $nf) ? 1.0/35 : 2.0/35}]
    if {$i % 2 == 0} {
        r via1 $xa [expr $Y1+2.0] $xb [expr $Y1+3.1]        ;# M1 drain ...
        r via1 $xa [expr $Y2-3.1] $xb [expr $Y2-2.0]        ;# ... to M1c source: m1d
        r metal2 $xa [expr $Y1+2.0] $xb [expr $Y2-2.0]
        em m1_drain mcon [expr $xi-0.2] [expr $Y1+0.4] [expr $xi+0.2] [expr $Y1+3.3] cuts i_m1 $sh
        em m1_drain via  $xa [expr $Y1+2.0] $xb [expr $Y1+3.1] cuts i_m1 $sh
        em m1_drain met2 $xa [expr $Y1+3.1] $xb [expr $Y2-3.1] y i_m1 $sh
        em m1_drain via  $xa [expr $Y2-3.1] $xb [expr $Y2-2.0] cuts i_m1 $sh
        em m1_drain mcon [expr $xi-0.2] [expr $Y2-3.3] [expr $xi+0.2] [expr $Y2-0.4] cuts i_m1 $sh
    } else {
        r via1 $xa [expr $Y1-3.1] $xb [expr $Y1-2.0]        ;# M1 source to the vss bus
        r metal2 $xa [expr $Y1-5.0] $xb [expr $Y1-2.0]
        r via1 $xa [expr $Y2+2.0] $xb [expr $Y2+3.1]        ;# M1c drain to the y bus
        r metal2 $xa [expr $Y2+2.0] $xb [expr $Y2+4.6]
        em vss mcon [expr $xi-0.2] [expr $Y1-3.3] [expr $xi+0.2] [expr $Y1+3.3] cuts i_m1 $sh
        em vss via  $xa [expr $Y1-3.1] $xb [expr $Y1-2.0] cuts i_m1 $sh
        em vss met2 $xa [expr $Y1-3.9] $xb [expr $Y1-2.0] y i_m1 $sh
        em y   mcon [expr $xi-0.2] [expr $Y2+0.4] [expr $xi+0.2] [expr $Y2+3.3] cuts i_m1 $sh
        em y   via  $xa [expr $Y2+2.0] $xb [expr $Y2+3.1] cuts i_m1 $sh
        em y   met2 $xa [expr $Y2+3.1] $xb $yb1 y i_m1 $sh
    }
}
r metal2 [expr $Xs-8.53] [expr $Y1+2.0] [expr $Xs+8.53] [expr $Y1+2.4] ;# m1d jumpers joined
# vss bus under M1: the strips east of the wide vss line (x > Xs+5.5: 7 fingers, 0.2 i_m1,
# 0.8 mA) run east-west in it, 1.1 um of metal2 (3.08 mA, 26 %); west of it 2/35.
r metal2 [expr $Xs-8.53] [expr $Y1-5.0] [expr $Xs+8.7] [expr $Y1-3.9]
em vss met2 [expr $Xs+5.5] [expr $Y1-5.0] [expr $Xs+8.53] [expr $Y1-3.9] x i_m1 0.2
em vss met2 [expr $Xs-8.53] [expr $Y1-5.0] [expr $Xs-7.5] [expr $Y1-3.9] x i_m1 [expr 2.0/35]

# y bus (metal2, 0.8 um): the M1c drain jumpers into RL's riser at the stack's centre. West
# of the riser 6 strips (12 fingers, 12/35 of i_m1, 1.37 mA), east of it 6 (11/35): 0.8 um
# of metal2 holds 2.24 mA (61 %). On west to Cf's plate and east to the y pin it carries no
# DC; it is short, over the stack's ring, and only as wide as that.
r metal2 [expr $ex+0.96] $yb1 $W $yb2
em y met2 [expr $Xs-8.53] $yb1 [expr $rlx-2.88] $yb2 x i_m1 [expr 12.0/35]
em y met2 [expr $rlx+2.88] $yb1 [expr $Xs+8.53] $yb2 x i_m1 [expr 11.0/35]
# y up to Cf's bottom plate (no DC): via2 and via3 on the bus, a metal4 riser 1 um wide
r via2 [expr $ex+0.96] $yb1 [expr $ex+1.96] $yb2
r via3 [expr $ex+0.96] $yb1 [expr $ex+1.96] $yb2
r metal4 [expr $ex+0.96] $yb1 [expr $ex+1.96] [expr $cfy-30.4]
r metal4 [expr $ex-1.0] [expr $cfy-31.4] [expr $ex+1.96] [expr $cfy-30.4]

# RL: the y riser carries all of i_m1 (4.0 mA) from the bus to RL's lower head: metal2 about
# as wide as the head, 5.76 um (16.1 mA, 25 %), over 2.2 um; 80 via1 cuts onto the head's
# metal1 (23.2 mA, 17 %), whose 96 mcons are the generator's (34.6 mA, 12 %).
set hw 2.845                           ;# half width of RL's head metal1
set rw 2.88                            ;# half width of the riser: edges 0.35 um from the jumpers
set lh1 [expr $rly-3.145]; set lh2 [expr $rly-1.1]      ;# lower head metal1 (y)
set uh1 [expr $rly+1.1];   set uh2 [expr $rly+3.145]    ;# upper head metal1 (ld)
r metal2 [expr $rlx-$rw] $yb1 [expr $rlx+$rw] $lh2
r via1 [expr $rlx-2.6] [expr $lh1+0.2] [expr $rlx+2.6] [expr $lh2-0.2]
em y met2 [expr $rlx-$rw] $yb2 [expr $rlx+$rw] [expr $lh1+0.2] y i_m1 1
em y via  [expr $rlx-$hw] $lh1 [expr $rlx+$hw] $lh2 cuts i_m1 1
em y mcon [expr $rlx-$hw] $lh1 [expr $rlx+$hw] $lh2 cuts i_m1 1
# ld: RL's upper head up to metal4, then north to the ld pin: all of i_m1. 80 via1 cuts
# (23.2 mA, 17 %), 52 via2 and 52 via3 cuts (25.0 mA, 16 %), the head's 96 mcons (12 %); the
# metal4 line 1.0 um wide (6.8 mA, 59 %), 70 um long.
foreach v {via1 via2 via3} {r $v [expr $rlx-2.6] [expr $uh1+0.2] [expr $rlx+2.6] [expr $uh2-0.2]}
r metal4 [expr $rlx-0.5] [expr $uh1+0.2] [expr $rlx+0.5] $H                    ;# ld
foreach v {mcon via via2 via3} {
    em ld $v [expr $rlx-$hw] $uh1 [expr $rlx+$hw] $uh2 cuts i_m1 1
}
em ld met4 [expr $rlx-0.5] $uh2 [expr $rlx+0.5] $H y i_m1 1

# vss: the strap along the bottom edge (metal1 and metal2, 2.5 um each), tap rings, the wide
# line from the stack to the strap. The strap may carry all of i_m1 to wherever the level
# above takes vss: its metal2 alone holds 7.0 mA (57 %). The wide line, 13 um of metal2,
# metal3 and metal4 (36 mA on metal2 alone, 11 %), joins the vss bus through 150 via2 and
# 150 via3 cuts above and the strap through 60 and 60 below (29 mA, 14 %).
set ys [expr $yb+2.5]                ;# the strap's north edge
r metal1 0 $yb $W $ys
r metal2 0 $yb $W $ys
r via1 0.8 [expr $yb+0.6] [expr $W-0.8] [expr $yb+1.9]
ring 0.4 [expr $yb+0.4] [expr $W-0.4] [expr $H-0.4] 1                      ;# around the whole stage
ring [expr $Xs-9.085] [expr $Y1-4.4] [expr $Xs+9.085] [expr $Y2+4.92] 0  ;# around M1/M1c
r viali [expr $Xs-8.0] [expr $Y1-4.4] [expr $Xs+8.0] [expr $Y1-4.23]     ;# its lower side
r metal1 [expr $Xs-8.0] [expr $Y1-4.6] [expr $Xs+8.0] [expr $Y1-4.05]    ;# tied to the bus
r via1 [expr $Xs-7.9] [expr $Y1-4.45] [expr $Xs+7.9] [expr $Y1-4.15]
foreach m {metal2 metal3 metal4} {r $m [expr $Xs-7.5] $yb [expr $Xs+5.5] [expr $Y1-5.0]}
foreach v {via2 via3} {
    r $v [expr $Xs-7.0] [expr $yb+0.6] [expr $Xs+5.0] [expr $yb+1.6]
    r $v [expr $Xs-7.0] [expr $Y1-7.4] [expr $Xs+5.0] [expr $Y1-5.4]
}
foreach m {met2 met3 met4} {
    em vss $m [expr $Xs-7.5] $ys [expr $Xs+5.5] [expr $Y1-7.4] y i_m1 1
}
foreach v {via2 via3} {
    em vss $v [expr $Xs-7.5] [expr $Y1-7.6] [expr $Xs+5.5] [expr $Y1-5.2] cuts i_m1 1
    em vss $v [expr $Xs-7.5] [expr $yb+0.4] [expr $Xs+5.5] [expr $yb+1.8] cuts i_m1 1
}
em vss met2 0 $yb $W $ys x i_m1 1

# east pins on metal2: vbn (Rgb's lower head), y (the bus above), vbc; x is on metal5
r metal1 [expr $rgbx-0.3] 69.3 [expr $ke+0.5] 69.9
foreach {y1 y2} [list 69.3 69.9 133.2 133.8] {
    r via1 $ke $y1 [expr $ke+0.5] $y2
    r metal2 $ke $y1 $W $y2
}

# ---- labels: every port on metal in the top cell, at the cell edge ---------------------------
pin rfin metal3 0 [expr $yr0-0.5] 0.4 [expr $yr0+0.5] 1
pin x    metal5 [expr $W-0.4] [expr $Y1-1.0] $W [expr $Y1+1.0] 2
pin y    metal2 [expr $W-0.4] [expr $Y2+4.0] $W [expr $Y2+4.6] 3
pin ld   metal4 [expr $rlx-0.5] [expr $H-0.4] [expr $rlx+0.5] $H 4
pin vbn  metal2 [expr $W-0.4] 69.3 $W 69.9 5
pin vbc  metal2 [expr $W-0.4] 133.2 $W 133.8 6
pin vss  metal2 0 $yb $W $ys 7

select top cell
puts "lna_match: bounding box [box values] (internal units of 5 nm)"
gds write $out

# ---- the electromigration sidecar ------------------------------------------------------------
set f [open $emfile w]
puts $f "# lna_match: segments that carry DC current, written by layout/lna_match.tcl with the"
puts $f "# coordinates it draws (um, the top cell's). Shares: 2/35 for a strip between two fingers,"
puts $f "# 1/35 at the stack's ends; the y bus a side's fingers; 1 for a lone path."
puts $f "# path  layer  x1  y1  x2  y2  flow  current  share"
foreach l $emlines {puts $f $l}
close $f
quit -noprompt
