# lna_cancel: the noise-cancelling stage of Libnac, drawn with the kit's Magic generators.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/lna_cancel.tcl build/gds/lna_cancel.gds
# Devices and ports follow the schematic xschem/lna_cancel.sch (x y out vbn vbc vdd vss d3 wk).
set out [lindex $argv end]
file mkdir [file dirname $out]

# ---- device sizes (um), as in the schematic -------------------------------------------
set L     0.15   ;# M2, M2c, M2r, M2rc, M3: the shortest gate, for gm at the least Cgs
set W2    6.5    ;# finger width of M2, M2c and their replicas: the schematic's unit finger
set nA    18     ;# M2 segments A | r | B | r | C with 18 + 34 + 18 = 70 fingers: one M2r
set nB    34     ;#   finger at each of two positions symmetric about the row's centre
set nCs   4      ;# M2c segments 4 | rc | 32 | rc | 4 = 40 fingers, the replica cascode
set nCm   32     ;#   fingers right above M2r's, so m2rd runs straight up
set W3    2.5    ;# M3's finger width: 12 fingers of 2.5 um, the follower (W 30)
set n3    12     ;#   its finger count
set Lp    0.3    ;# Mb, Mpr: L 0.3, for the mirror's matching and output resistance
set Wp    5      ;#   their unit finger (Mb 36 of them, Mpr 2, dummies 2)
set Lls   0.5    ;# Mls, the level-shifting follower: W 2, L 0.5
set Wls   2
set Wsw   2      ;# Msl and Mwk, the power-down and wake switches: W 2, L 0.15, one finger
set Lwp   0.35   ;# Mwkp, the wake switch's PMOS (lvt, its least L): two fingers of 4 um
set Wwp   4
set lu    5.78   ;# 400 ohm unit of Rpr and Rb: res_high_po_5p73 (W 5.73), L 5.78
set lrs   13.765 ;# Rsb 41.3 um (20 kohm) as 3 straight segments in series, channel height
set lrl   13.965 ;# Rls 83.8 um (40 kohm) as 6 segments: fits the 20 um band beside stage 1
set lrf   14.06  ;# Rbf 168.7 um (80 kohm) as 12 segments, beside Rls (one matched pitch)
set Wc    30     ;# Csf and Cbf: cap_mim_m3_1 W 30 L 33, 2 pF each
set Lc    33
set wbx   1.2    ;# metal1 + metal2 width of M2's gate bars (x): each is a 35 um feeder
set wbc   0.6    ;# metal1 width of M2c's and M3's gate bars (less current, shorter)
# pitches that the generators give (not chosen here)
set pf    0.48   ;# finger pitch of a multi-finger L 0.15 NMOS
set pp    0.59   ;# finger pitch of the L 0.3 PMOS
set prh   1.17   ;# pitch of the 0.69 um segments (0.48 um apart)
set pr    6.21   ;# pitch of the 5.73 um units
set gapd  0.30   ;# diffusion gap between segments (difftap.3 is 0.27)

# ---- floorplan (um): stage 1 bottom left (the wake switch in its ring's free corner west of
# M2c), Csf above it, M3 and Rsb in the channel east of Csf, Cbf over Rls/Rbf/Mls bottom
# right (Msl between the two rings), the bleed row above Cbf, the units along the top
set W     84.0   ;# cell width: the row of 13 units and Cbf
set H     70.2   ;# cell height: the vdd strap's top
set X0    2.6    ;# west end of M2's diffusion: room for the x strap and the guard ring
set Y2    8.0    ;# centre of the M2 row: above the vss strap, the vbn line and the bar
set Y2c   17.0   ;# centre of the M2c row: M2's top bar, m2d straps and M2c's bottom bar between
set X3    41.5   ;# M3's centre: between Csf (ys, west) and stage 1's out exit (south)
set Y3    28.0   ;#   just above stage 1's ring
set xcs   16.93  ;# Csf's centre: 1 um from the west edge, above stage 1's ring
set ycs   39.75
set xcb   67.33  ;# Cbf's centre: against the east edge, above the vss strap
set ycb   18.8
set xrs   37.3   ;# Rsb's centre, above M3 (its ys end down, its vdd end up)
set yrs   44.5
set xh0   48.6   ;# first 0.69 um segment (Rls), beside Mls
set Yh    11.9   ;# centre of the 0.69 um segments
set Xm    45.6   ;# Mls (its diffusion's centre)
set Ym    16.0
set XB0   53.6   ;# west end of the bleed row's diffusions
set Yb    41.0   ;# centre of the bleed row (Mb, Mpr), right above Cbf
set XR    42.0   ;# centre of the row of 400 ohm units
set Yr    62.0   ;#   above Csf, under the vdd strap
set xout  47.2   ;# out's metal3 riser: M2c's drains, M3's source, Mb's drains
set xd3   43.0   ;# d3's metal4 riser to the top edge
set xnv   49.9   ;# n's metal4 riser, beside Cbf, to Mpr
set yn1   21.25  ;# n's metal4 line above stage 1 (metal3 keeps 1.34 um from Csf, capm.11)
set yn2   21.7
set xvdd  40.2   ;# vdd's metal4 riser in the channel (deep n-well ring, Rsb)
set xvss  50.3   ;# vss's metal1 riser from the bias resistors' ring to the units' ring
set xpg   55.0   ;# pg's metal2 riser under Cbf, to Mpr's gates
set xpgf  76.0   ;# pgf's riser east of Mpr, to Cbf's top plate and Mb's gates
set yspr  47.0   ;# spr's metal3 line above the bleed row
set Xsl   42.915 ;# Msl: between stage 1's ring and the bias resistors' ring, under the
set Ysl   19.46  ;#   end of M2c's top vbc bar (its gate) and level with Rls's vss head
set Xwk   2.2    ;# Mwk: in the free corner west of M2c, on x's top bar (its x strip), by
set Ywk   14.0   ;#   the west edge (vbn, wk); the inverter's Min above it
set Xwp   4.7    ;# Mwkp beside it in an n-well, also on x's top bar; the inverter's Mip
set Ywp   15.2   ;#   above it
set ywl1  18.0   ;# the wk line (metal1) under the inverter, on its two gate heads

# ---- electromigration (the kit's DC limits at a 90 C junction, tech LEF) ---------------
# Every strap, bus and via stack that carries DC current is drawn with a limit at least 1.25
# times its current at the corner of most current, designed for I(M2) 7.6 mA, I(M3) 4.3 mA,
# I(bleed) 4.3 mA, I(vdd) 4.6 mA, I(vss) 7.9 mA, the replica branch 0.23 mA and the level
# shifter 0.01 mA (ff_cold reads 7.03, 3.22, 3.81, 4.03, 7.25, 0.21 and 0.007 mA; ss_cold
# has I(M3) 3.73): met1/met2 2.8 mA/um, met3/met4 6.8 mA/um; mcon 0.36, via 0.29, via2 and
# via3 0.48 mA a cut. So I(M2) needs 3.39 um of met1/met2, 1.40 um of met3/met4 or 20 via2
# cuts; I(M3) and the bleed 1.92 um, 0.79 um or 12 cuts; the replica one via2 or via3 cut,
# or two via1 (one via1 for one finger's half).
# Each such segment is written, as the script draws it, to CELL.em beside the GDS: path,
# layer, box (um), flow (x or y for metal, cuts for a cut layer), current, share.
set emlines {}
proc em {path layer x1 y1 x2 y2 flow cur share} {
    global emlines
    lappend emlines [format "%-9s %-5s %8.3f %8.3f %8.3f %8.3f  %-4s  %-5s %s" \
        $path $layer $x1 $y1 $x2 $y2 $flow $cur $share]
}

# ---- helpers: one generator call per device, and plain rectangles -------------------
proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc via {kind x1 y1 x2 y2} {   ;# the kit's via procedures, on a box
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::${kind}_draw
}
# Draw one device with generator GEN in its own cell NAME and place its origin at (x, y).
proc dev {name gen x y args} {
    load $name
    set p [sky130::${gen}_defaults]
    foreach {k v} $args {dict set p $k $v}
    sky130::${gen}_draw $p
    load lna_cancel
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 parent ${x}um ${y}um
}
# Centres of the strips (diffusion contacts) and of the gates of an nf-finger device at xc.
proc strips {xc nf p} {
    set s {}
    for {set k 0} {$k <= $nf} {incr k} {lappend s [expr {$xc + ($k - $nf / 2.0) * $p}]}
    return $s
}
proc gates {xc nf p} {
    set g {}
    for {set k 0} {$k < $nf} {incr k} {lappend g [expr {$xc + ($k - ($nf - 1) / 2.0) * $p}]}
    return $g
}
# A gate bar along the finger ends at the diffusion edge ye (dir +1 above, -1 below):
# poly joining the fingers' heads (from 0.075 um off the diffusion: a short narrow stub),
# two licons per finger end, li, mcon and metal1 of width wm.
proc gbar {glist ye dir wm {mx1 ""} {mx2 ""}} {
    set g1 [lindex $glist 0]; set g2 [lindex $glist end]
    if {$mx1 eq ""} {set mx1 [expr {$g1 - 0.145}]}
    if {$mx2 eq ""} {set mx2 [expr {$g2 + 0.145}]}
    set y [list [expr {$ye + $dir * 0.075}] [expr {$ye + $dir * 0.78}]]   ;# poly.4: 0.075 from diffusion
    r poly [expr {$g1 - 0.165}] [lindex $y 0] [expr {$g2 + 0.165}] [lindex $y 1]
    foreach g $glist {
        foreach c {0.19 0.53} {
            set ya [expr {$ye + $dir * $c}]; set yb [expr {$ya + $dir * 0.17}]
            r pc [expr {$g - 0.085}] $ya [expr {$g + 0.085}] $yb
        }
    }
    r li [expr {$g1 - 0.165}] [expr {$ye + $dir * 0.19}] [expr {$g2 + 0.165}] [expr {$ye + $dir * 0.72}]
    foreach g $glist {
        foreach c {0.19 0.55} {
            set ya [expr {$ye + $dir * $c}]; set yb [expr {$ya + $dir * 0.17}]
            r mcon [expr {$g - 0.085}] $ya [expr {$g + 0.085}] $yb
        }
    }
    r m1 $mx1 [expr {$ye + $dir * 0.16}] $mx2 [expr {$ye + $dir * (0.16 + $wm)}]
}
# A metal2 bus over strips at y1..y2, with via1 (and metal1 around it) on the listed strips.
proc sdbus {slist y1 y2 x1 x2} {
    r m2 $x1 $y1 $x2 $y2
    foreach s $slist {
        r m1 [expr {$s - 0.13}] $y1 [expr {$s + 0.13}] $y2
        r via1 [expr {$s - 0.13}] [expr {$y1 + 0.1}] [expr {$s + 0.13}] [expr {$y2 - 0.1}]
    }
}
proc evens {l} {set o {}; foreach {a b} $l {lappend o $a}; return $o}
proc odds  {l} {set o {}; foreach {a b} $l {if {$b ne ""} {lappend o $b}}; return $o}

load lna_cancel

# ---- stage 1: M2 (gate x) with the M2r fingers among its segments; M2c above ------------
set hw [expr {$W2 / 2.0}]
set dA [expr {$nA * $pf / 2 + 0.145}]      ;# half widths of the diffusions
set dB [expr {$nB * $pf / 2 + 0.145}]
set d1 0.365                               ;# a single finger's half diffusion
set xA  [expr {$X0 + $dA}]
set xr1 [expr {$xA + $dA + $gapd + $d1}]
set xB  [expr {$xr1 + $d1 + $gapd + $dB}]
set xr2 [expr {$xB + $dB + $gapd + $d1}]
set xC  [expr {$xr2 + $d1 + $gapd + $dA}]
set X1  [expr {$xC + $dA}]                 ;# east end of M2's diffusion
set nfet sky130_fd_pr__nfet_01v8
# Metal1 on a drain strip only along its own bus's half (viadrn/viasrc in percent, + from the
# bottom, - from the top), so that strips of two nets don't face each other over their whole
# height: less out-m2d and m2d-x capacitance. M2's sources (vss) keep full metal (no R).
set stag [list viadrn +45 viasrc -45]
set common [list l $L w $W2 guard 0 min_allc 0]
dev lna_cancel_m2a $nfet $xA $Y2 {*}$common nf $nA viasrc -45
dev lna_cancel_m2b $nfet $xB $Y2 {*}$common nf $nB viasrc -45
dev lna_cancel_m2c $nfet $xC $Y2 {*}$common nf $nA viasrc -45
# A finger with one head is drawn 0.155 um off centre: move it back in line with M2.
set yr [expr {$Y2 - 0.155}]
dev lna_cancel_m2r1 $nfet $xr1 $yr {*}$common nf 1 topc 0
dev lna_cancel_m2r2 $nfet $xr2 $yr {*}$common nf 1 topc 0
# M2c: 4 | rc | 32 | rc | 4, the rc fingers right above the r fingers
set dS [expr {$nCs * $pf / 2 + 0.145}]
set xCw [expr {$xr1 - $d1 - $gapd - $dS}]
set xCe [expr {$xr2 + $d1 + $gapd + $dS}]
dev lna_cancel_m2cw $nfet $xCw $Y2c {*}$common nf $nCs {*}$stag
dev lna_cancel_m2cm $nfet $xB  $Y2c {*}$common nf $nCm {*}$stag
dev lna_cancel_m2ce $nfet $xCe $Y2c {*}$common nf $nCs {*}$stag
dev lna_cancel_m2rc1 $nfet $xr1 $Y2c {*}$common nf 1
dev lna_cancel_m2rc2 $nfet $xr2 $Y2c {*}$common nf 1

# M2 gate bars (x): top bar li/m1/m2 runs over the r fingers (no head there); the bottom
# bar is cut at the r fingers' heads and bridged in metal2.
set gA [gates $xA $nA $pf]; set gB [gates $xB $nB $pf]; set gC [gates $xC $nA $pf]
set xw [expr {$X0 - 1.1}]; set xe [expr {$X1 + 1.1}]    ;# x straps west and east
foreach g [list $gA $gB $gC] {
    gbar $g [expr {$Y2 + $hw}] 1 $wbx
    gbar $g [expr {$Y2 - $hw}] -1 $wbx
}
set yt1 [expr {$Y2 + $hw + 0.16}]; set yt2 [expr {$yt1 + $wbx}]
set yb2 [expr {$Y2 - $hw - 0.16}]; set yb1 [expr {$yb2 - $wbx}]
r li [expr {[lindex $gA 0] - 0.165}] [expr {$Y2 + $hw + 0.19}] [expr {[lindex $gC end] + 0.165}] [expr {$Y2 + $hw + 0.72}]
r m1 $xw $yt1 $xe $yt2
r m2 $xw $yt1 $xe $yt2
r via1 [expr {$xw + 0.05}] [expr {$yt1 + 0.05}] [expr {$xe - 0.05}] [expr {$yt2 - 0.05}]
r m1 $xw $yb1 [expr {$xr1 - 0.5}] $yb2
r m1 [expr {$xr1 + 0.5}] $yb1 [expr {$xr2 - 0.5}] $yb2
r m1 [expr {$xr2 + 0.5}] $yb1 $xe $yb2
r m2 $xw $yb1 $xe $yb2
foreach {a b} [list $xw [expr {$xr1 - 0.5}] [expr {$xr1 + 0.5}] [expr {$xr2 - 0.5}] [expr {$xr2 + 0.5}] $xe] {
    r via1 [expr {$a + 0.05}] [expr {$yb1 + 0.05}] [expr {$b - 0.05}] [expr {$yb2 - 0.05}]
}
r m2 $xw $yb1 [expr {$xw + 0.85}] $yt2          ;# x straps joining the bars at both ends
r m2 [expr {$xe - 0.85}] $yb1 $xe $yt2

# M2c gate bars (vbc): one poly bar over all 42 fingers at each end
set gc {}
foreach {xc nf} [list $xCw $nCs $xr1 1 $xB $nCm $xr2 1 $xCe $nCs] {
    foreach g [gates $xc $nf $pf] {lappend gc $g}
}
set xv [expr {$xCw - $dS - 1.3}]                    ;# vbc strap west of M2c
gbar $gc [expr {$Y2c + $hw}] 1 $wbc $xv
gbar $gc [expr {$Y2c - $hw}] -1 $wbc $xv
r m1 $xv [expr {$Y2c - $hw - 0.16 - $wbc}] [expr {$xv + 0.6}] [expr {$Y2c + $hw + 0.16 + $wbc}]

# M2's sources and drains: vss on the outer strips of each segment (drains inside, smaller),
# a vss bus over the lower half, m2d buses over the upper half, one per segment.
set sA [strips $xA $nA $pf]; set sB [strips $xB $nB $pf]; set sC [strips $xC $nA $pf]
set vssS [concat [evens $sA] [evens $sB] [evens $sC] [expr {$xr1 + 0.22}] [expr {$xr2 - 0.22}]]
sdbus $vssS [expr {$Y2 - 3.0}] [expr {$Y2 - 0.3}] [expr {$X0 - 0.1}] [expr {$X1 + 0.1}]
foreach s [list $sA $sB $sC] {
    sdbus [odds $s] [expr {$Y2 + 0.3}] [expr {$Y2 + 3.0}] [expr {[lindex $s 0] - 0.13}] [expr {[lindex $s end] + 0.13}]
}
# EM: a strip takes two fingers, 2/70 of I(M2) (0.22 mA): 7 via1 (2.0 mA) on each; the vss
# bus (met2 2.7 um, 7.6 mA) carries at most the strips between two of its eight drops, 1/8
# of I(M2), taken as 0.25 (M2r's two source strips add I(M2r), 0.03 of I(M2): 1/8 + 0.03 is
# still under 0.25); each m2d bus (met2 2.7 um) at most its whole segment's current. M2r's
# strips (the last two of vssS) are the replica path's, below.
foreach x [lrange $vssS 0 end-2] {
    em m2_source via [expr {$x - 0.13}] [expr {$Y2 - 3.0}] [expr {$x + 0.13}] [expr {$Y2 - 0.3}] cuts i_m2 0.03
    em m2_source mcon [expr {$x - 0.12}] [expr {$Y2 - $hw}] [expr {$x + 0.12}] [expr {$Y2 + $hw}] cuts i_m2 0.03
}
em m2_source met2 [expr {$X0 - 0.1}] [expr {$Y2 - 3.0}] [expr {$X1 + 0.1}] [expr {$Y2 - 0.3}] x i_m2 0.25
foreach s [list $sA $sB $sC] sh {0.26 0.49 0.26} {
    foreach x [odds $s] {
        em m2_drain via [expr {$x - 0.13}] [expr {$Y2 + 0.3}] [expr {$x + 0.13}] [expr {$Y2 + 3.0}] cuts i_m2 0.03
        em m2_drain mcon [expr {$x - 0.12}] [expr {$Y2 - $hw}] [expr {$x + 0.12}] [expr {$Y2 + $hw}] cuts i_m2 0.03
    }
    em m2_drain met2 [expr {[lindex $s 0] - 0.13}] [expr {$Y2 + 0.3}] [expr {[lindex $s end] + 0.13}] [expr {$Y2 + 3.0}] x i_m2 $sh
}
# M2c: m2d on the outer strips (sources), out on the inner ones (drains, kept small)
set sCw [strips $xCw $nCs $pf]; set sCm [strips $xB $nCm $pf]; set sCe [strips $xCe $nCs $pf]
foreach s [list $sCw $sCm $sCe] sh {0.1 0.4 0.1} {
    sdbus [evens $s] [expr {$Y2c - 3.0}] [expr {$Y2c - 0.9}] [expr {[lindex $s 0] - 0.13}] [expr {[lindex $s end] + 0.13}]
    # EM: two fingers a strip, 2/40 of I(M2) (0.38 mA): 6 via1 (1.74 mA); the bus (met2 2.1 um,
    # 5.9 mA) carries its segment's share (M2cm's 0.8 comes in at five straps: at most 0.4 along it)
    foreach x [evens $s] {
        em m2_drain via [expr {$x - 0.13}] [expr {$Y2c - 3.0}] [expr {$x + 0.13}] [expr {$Y2c - 0.9}] cuts i_m2 0.05
        em m2_drain mcon [expr {$x - 0.12}] [expr {$Y2c - $hw}] [expr {$x + 0.12}] [expr {$Y2c + $hw}] cuts i_m2 0.05
    }
    em m2_drain met2 [expr {[lindex $s 0] - 0.13}] [expr {$Y2c - 3.0}] [expr {[lindex $s end] + 0.13}] [expr {$Y2c - 0.9}] x i_m2 $sh
}
set outS [concat [odds $sCw] [odds $sCm] [odds $sCe]]
set xoe [expr {[lindex $sCe end] + 0.13}]          ;# east end of M2c's out bus
sdbus $outS [expr {$Y2c + 0.7}] [expr {$Y2c + 3.0}] [expr {[lindex $sCw 0] - 0.13}] $xoe
# out's current, all of I(M2), gathers along this bus (met2 2.3 um, 6.4 mA: too little alone).
# met3 over it (2.3 um, 15.6 mA) joined by via2 arrays, in two pieces on either side of n's
# metal3 riser at xr2 (west of xB - 4 the bus carries at most 0.3 of I(M2)); n's riser is crossed in
# metal2 made 4.1 um tall there (11.5 mA, for 0.9 of I(M2); it reaches over M2c's top vbc bar,
# 2.9 um2 of overlap), from 2.8 um west of the gap, the length over which the met3's current
# comes down into the met2. East of M2c only met3 runs on to the out riser.
set yo1 [expr {$Y2c + 0.7}]; set yo2 [expr {$Y2c + 3.0}]
set xow1 [expr {$xB - 4.0}]; set xow2 [expr {$xr2 - 0.22 - 0.19 - 0.3}]   ;# met3 from where M2cw and M2cm's first 8 fingers (0.3) have joined
set xoe1 [expr {$xr2 - 0.22 + 0.19 + 0.3}]
set xrise1 46.9; set xrise2 48.5                   ;# out riser, lower part (all of I(M2))
r m3 $xow1 $yo1 $xow2 $yo2
via via2 [expr {$xow1 + 0.05}] [expr {$yo1 + 0.05}] [expr {$xow2 - 0.05}] [expr {$yo2 - 0.05}]
r m2 [expr {$xow2 - 2.8}] $yo1 [expr {$xoe1 + 1.1}] [expr {$yo1 + 4.1}]
r m3 $xoe1 $yo1 $xrise2 $yo2
via via2 [expr {$xoe1 + 0.05}] [expr {$yo1 + 0.05}] [expr {$xoe - 0.05}] [expr {$yo2 - 0.05}]
foreach x $outS {
    em m2c_drain via [expr {$x - 0.13}] $yo1 [expr {$x + 0.13}] $yo2 cuts i_m2 0.05
    em m2c_drain mcon [expr {$x - 0.12}] [expr {$Y2c - $hw}] [expr {$x + 0.12}] [expr {$Y2c + $hw}] cuts i_m2 0.05
}
em m2c_drain met2 [expr {[lindex $sCw 0] - 0.13}] $yo1 $xow1 $yo2 x i_m2 0.3                  ;# M2cw and 8 of M2cm's fingers
em m2c_drain met2 $xow1 $yo1 [expr {$xow2 - 2.8}] $yo2 x i_m2 0.5                               ;# beside met3: 27 % by sheet, and the approach to the crossing
em m2c_drain met3 $xow1 $yo1 $xow2 $yo2 x i_m2 0.9                                          ;# M2cw + M2cm, as if alone
em m2c_drain via2 [expr {$xow2 - 2.8}] $yo1 $xow2 $yo2 cuts i_m2 0.9                        ;# where the met3 comes down
em m2c_drain met2 [expr {$xow2 - 2.8}] $yo1 [expr {$xoe1 + 1.1}] [expr {$yo1 + 4.1}] x i_m2 1
em m2c_drain via2 $xoe1 $yo1 $xoe $yo2 cuts i_m2 1
em m2c_drain met3 $xoe1 $yo1 $xrise1 $yo2 x i_m2 1

# Replica: m2rd straight up from M2r's drain to M2rc's source; n leaves M2rc northwards.
foreach {xd xn} [list [expr {$xr1 - 0.22}] [expr {$xr1 + 0.22}] [expr {$xr2 + 0.22}] [expr {$xr2 - 0.22}]] {
    r via1 [expr {$xd - 0.13}] [expr {$Y2 + 0.9}] [expr {$xd + 0.13}] [expr {$Y2 + 2.6}]
    via via2 [expr {$xd - 0.14}] [expr {$Y2 + 0.9}] [expr {$xd + 0.14}] [expr {$Y2 + 2.6}]
    r via1 [expr {$xd - 0.13}] [expr {$Y2c - 2.8}] [expr {$xd + 0.13}] [expr {$Y2c - 1.2}]
    via via2 [expr {$xd - 0.14}] [expr {$Y2c - 2.8}] [expr {$xd + 0.14}] [expr {$Y2c - 1.2}]
    r m3 [expr {$xd - 0.19}] [expr {$Y2 + 0.9}] [expr {$xd + 0.19}] [expr {$Y2c - 1.2}]
    r via1 [expr {$xn - 0.13}] [expr {$Y2c - 0.45}] [expr {$xn + 0.13}] [expr {$Y2c + 0.35}]
    via via2 [expr {$xn - 0.14}] [expr {$Y2c - 0.45}] [expr {$xn + 0.14}] [expr {$Y2c + 0.35}]
    r m3 [expr {$xn - 0.19}] [expr {$Y2c - 0.45}] [expr {$xn + 0.19}] [expr {$yn2 - 0.03}]
    via via3 [expr {$xn - 0.16}] [expr {$yn1 + 0.05}] [expr {$xn + 0.16}] [expr {$yn1 + 0.37}]
}
# the two m2rd straps joined in metal4 across the M2c row's lower band
r m4 [expr {$xr1 - 0.42}] 14.2 [expr {$xr2 + 0.42}] 14.7
foreach xd [list [expr {$xr1 - 0.22}] [expr {$xr2 + 0.22}]] {via via3 [expr {$xd - 0.16}] 14.29 [expr {$xd + 0.16}] 14.61}
# n runs east above stage 1 in metal4, then north beside Cbf
r m4 [expr {$xr1 + 0.03}] $yn1 [expr {$xnv + 0.5}] $yn2

# m2d: metal3 straps from M2's drain buses up to M2c's source buses
set m2dx [list [expr {$xr1 - 2.6}] [expr {$xr1 - 1.0}] [expr {$xr2 + 1.0}] [expr {$xr2 + 2.6}]]
for {set k 0} {$k < 5} {incr k} {
    set c [expr {$xB + ($k - 2) * 3.0}]
    lappend m2dx [expr {$c - 0.6}] [expr {$c + 0.6}]
}
foreach {a b} $m2dx {
    via via2 $a [expr {$Y2 + 0.5}] $b [expr {$Y2 + 2.8}]
    via via2 $a [expr {$Y2c - 2.8}] $b [expr {$Y2c - 1.1}]
    r m3 [expr {$a - 0.05}] [expr {$Y2 + 0.5}] [expr {$b + 0.05}] [expr {$Y2c - 1.1}]
    via via3 $a 12.8 $b 13.7
}
# the three segments' m2d joined in metal4 between the rows (over vbc's bar, not over x's)
r m4 [lindex $m2dx 0] 12.75 [lindex $m2dx 3] 13.75
# EM: A (18 of M2's 70 fingers, 0.26 of I(M2)) and C each have one strap; M2cw and M2ce above
# them take 0.1, so 0.16 goes on in metal4 (1.0 um, 6.8 mA) to B's five straps, whose 34
# fingers (0.49) and that 0.31 feed M2cm (0.8). Shares, twice the even split where uneven:
# B's straps 0.2 at the bottom (0.1 even), 0.32 up the strap and into M2cm (0.16 even);
# each via3 group the whole 0.16 that crosses. via2 24 cuts (A, C) or 18 (B) at the bottom,
# 16 or 12 at the top; via3 8 or 6 (two rows, under the 1.0 um metal4).
foreach {a b} $m2dx k {0 1 2 3 4 5 6} {
    set sb [expr {$k < 2 ? 0.26 : 0.2}]; set st [expr {$k < 2 ? 0.26 : 0.32}]
    em m2_drain via2 $a [expr {$Y2 + 0.5}] $b [expr {$Y2 + 2.8}] cuts i_m2 $sb
    em m2_drain met3 [expr {$a - 0.05}] [expr {$Y2 + 0.5}] [expr {$b + 0.05}] [expr {$Y2c - 1.1}] y i_m2 $st
    em m2_drain via2 $a [expr {$Y2c - 2.8}] $b [expr {$Y2c - 1.1}] cuts i_m2 $st
    em m2_drain via3 $a 12.75 $b 13.75 cuts i_m2 0.16
}
em m2_drain met4 [lindex $m2dx 0] 12.75 [lindex $m2dx 3] 13.75 x i_m2 0.16
# vss: metal3 drops from M2's source bus to the vss strap
set vssx {}
for {set k 0} {$k < 8} {incr k} {lappend vssx [expr {$X0 + 1.8 + $k * ($X1 - $X0 - 3.6) / 7.0}]}
foreach c $vssx {
    via via2 [expr {$c - 0.6}] [expr {$Y2 - 2.8}] [expr {$c + 0.6}] [expr {$Y2 - 0.5}]
    r m3 [expr {$c - 0.65}] 0.2 [expr {$c + 0.65}] [expr {$Y2 - 0.5}]
    # EM: eight drops evenly spaced on the bus, each about 1/8 of I(M2), taken as 0.25:
    # 18 via2 (8.6 mA), met3 1.3 um (8.8 mA)
    em m2_source via2 [expr {$c - 0.6}] [expr {$Y2 - 2.8}] [expr {$c + 0.6}] [expr {$Y2 - 0.5}] cuts i_m2 0.25
    em m2_source met3 [expr {$c - 0.65}] 1.6 [expr {$c + 0.65}] [expr {$Y2 - 0.5}] y i_m2 0.25
}
# vbn: a metal1 line under M2's bottom bar, dropped to from the replica fingers' heads
set yv1 2.85; set yv2 3.19
r m1 0 $yv1 [expr {$xr2 + 0.3}] $yv2
foreach x [list $xr1 $xr2] {r m1 [expr {$x - 0.145}] $yv1 [expr {$x + 0.145}] [expr {$Y2 - $hw - 0.16}]}
# x: from the west edge to the west strap; vbc: M2c's top bar runs on to the west edge
r m2 0 [expr {$Y2 - 0.5}] [expr {$xw + 0.1}] [expr {$Y2 + 0.5}]
r m1 0 [expr {$Y2c + $hw + 0.16}] $xv [expr {$Y2c + $hw + 0.16 + $wbc}]
# The wake switch from vbn to x: Mwk (NMOS, gate wk) and Mwkp (PMOS lvt, gate wkb) right on
# x's top bar, so x gains only Mwk's east strip, Mwkp's shared middle strip and two 0.4 um
# metal1 stubs; the inverter Min/Mip (wkb) above them on the wk line. The x strips keep
# their metal1 on their lower 40 %, the vbn strips on their upper 40 % (viadrn, viasrc), so
# that the two face each other in li only: x's wiring grew 1.3 fF, not 2.3. vbn comes up
# the west edge in metal1 from its pin to Mwk's west strip and runs east in metal2 over
# Mwkp's, off x's metal1; wk from its pin on the west edge along the wk line; vdd (the
# n-well, Mip) from the deep n-well's ring in metal2 (below). No DC current: the
# inverter's input is 0 or vdd.
dev lna_cancel_mwk $nfet $Xwk [expr {$Ywk + 0.155}] l $L w $Wsw nf 1 guard 0 botc 0 viadrn -40 viasrc +40
dev lna_cancel_mwkp sky130_fd_pr__pfet_01v8_lvt $Xwp [expr {$Ywp + 0.18}] l $Lwp w $Wwp nf 2 guard 0 botc 0 viadrn -40 viasrc +40
set ywl2 [expr {$ywl1 + 0.23}]
dev lna_cancel_min $nfet $Xwk [expr {$ywl2 + 0.255}] l $L w 0.5 nf 1 guard 0 topc 0
dev lna_cancel_mip sky130_fd_pr__pfet_01v8 $Xwp [expr {$ywl2 + 0.525}] l $L w 1 nf 1 guard 0 topc 0
box values 3.5um 12.85um 5.8um 20.35um
paint nwell
set ywk1 [expr {$Ywk - $Wsw / 2.0}]; set ywk2 [expr {$Ywk + $Wsw / 2.0}]   ;# Mwk's diffusion
set ywp1 [expr {$Ywp - $Wwp / 2.0}]; set ywp2 [expr {$Ywp + $Wwp / 2.0}]   ;# Mwkp's
set yin1 [expr {$ywl2 + 0.16}]                                        ;# Min's diffusion bottom
# x: Mwk's east strip and Mwkp's middle strip down to the top bar
r m1 [expr {$Xwk + 0.105}] [expr {$yt2 - 0.1}] [expr {$Xwk + 0.335}] [expr {$ywk1 + 0.1}]
r m1 [expr {$Xwp - 0.115}] [expr {$yt2 - 0.1}] [expr {$Xwp + 0.115}] [expr {$ywp1 + 0.1}]
# vbn: up the west edge, east to Mwk's west strip, metal2 over Mwkp's outer strips' tops
set yvb1 [expr {$ywp2 - 0.75}]; set yvb2 [expr {$ywp2 - 0.35}]
r m1 0.2 $yv1 0.5 [expr {$yvb2 + 0.05}]
r m1 0.2 [expr {$ywk1 + 1.4}] [expr {$Xwk - 0.105}] [expr {$ywk1 + 1.7}]
r via1 0.22 $yvb1 0.48 $yvb2
r m2 0.2 [expr {$yvb1 - 0.05}] [expr {$Xwp + 0.77}] [expr {$yvb2 + 0.05}]
foreach xs [list [expr {$Xwp - 0.64}] [expr {$Xwp + 0.64}]] {
    r m1 [expr {$xs - 0.13}] [expr {$yvb1 - 0.05}] [expr {$xs + 0.13}] [expr {$yvb2 + 0.05}]
    r via1 [expr {$xs - 0.13}] $yvb1 [expr {$xs + 0.13}] $yvb2
}
# wk: the line from the west edge over Min's and Mip's gate heads; Mwk's head up to it
r m1 0 $ywl1 [expr {$Xwp + 0.145}] $ywl2
r m1 [expr {$Xwk - 0.145}] [expr {$ywk2 + 0.16}] [expr {$Xwk + 0.145}] $ywl2
# wkb: Mwkp's two gate heads joined, up in metal2 to the inverter's drains (Mip west, Min east)
set yg1 [expr {$ywp2 + 0.15}]; set yg2 [expr {$ywp2 + 0.55}]
r m1 [expr {$Xwp - 0.475}] $yg1 [expr {$Xwp + 0.475}] $yg2
via via1 [expr {$Xwp - 0.3}] [expr {$yg1 + 0.01}] [expr {$Xwp + 0.1}] [expr {$yg2 - 0.01}]
set yb1 [expr {$yin1 + 0.16}]; set yb2 [expr {$yin1 + 0.5}]
foreach xs [list [expr {$Xwk + 0.22}] [expr {$Xwp - 0.22}]] {
    r m1 [expr {$xs - 0.13}] [expr {$yb1 - 0.1}] [expr {$xs + 0.13}] [expr {$yb2 + 0.06}]
    r via1 [expr {$xs - 0.13}] $yb1 [expr {$xs + 0.13}] $yb2
}
r m2 [expr {$Xwk + 0.09}] [expr {$yb1 - 0.05}] [expr {$Xwp - 0.09}] [expr {$yb2 + 0.05}]
r m2 [expr {$Xwp - 0.35}] $yg1 [expr {$Xwp + 0.05}] [expr {$yb2 + 0.05}]
# vss: Min's west strip onto the guard ring (no DC); vdd: an n-tap over Mip's east strip
r m1 0.755 [expr {$yin1 + 0.06}] [expr {$Xwk - 0.105}] [expr {$yin1 + 0.36}]
r mcon 0.815 [expr {$yin1 + 0.125}] 0.985 [expr {$yin1 + 0.295}]
set xt [expr {$Xwp + 0.22}]; set ynt [expr {$yin1 + 1.55}]           ;# the n-tap's centre
r nsubdiff [expr {$xt - 0.225}] [expr {$ynt - 0.175}] [expr {$xt + 0.225}] [expr {$ynt + 0.175}]
r nsubdiffcont [expr {$xt - 0.085}] [expr {$ynt - 0.085}] [expr {$xt + 0.085}] [expr {$ynt + 0.085}]
r li [expr {$xt - 0.165}] [expr {$ynt - 0.085}] [expr {$xt + 0.165}] [expr {$ynt + 0.085}]
r mcon [expr {$xt - 0.085}] [expr {$ynt - 0.085}] [expr {$xt + 0.085}] [expr {$ynt + 0.085}]
r m1 [expr {$xt - 0.115}] [expr {$yin1 + 0.9}] [expr {$xt + 0.115}] [expr {$ynt + 0.2}]
r m1 [expr {$xt - 0.22}] [expr {$ynt - 0.2}] [expr {$xt + 0.22}] [expr {$ynt + 0.2}]
# Guard ring of p-taps around stage 1 (vss), its bottom side on the vss strap
set ring1 [list 0.9 0.8 [expr {$xe + 0.7}] 21.75]
box values [lindex $ring1 0]um [lindex $ring1 1]um [lindex $ring1 2]um [lindex $ring1 3]um
sky130::subconn_guard_draw

# ---- M3: nfet_01v8_lvt in its own p-well (body = out) over deep n-well (ring on vdd) ----
set h3 [expr {$W3 / 2.0}]
dev lna_cancel_m3 sky130_fd_pr__nfet_01v8_lvt $X3 $Y3 l $L w $W3 nf $n3 guard 0 min_allc 0 viadrn -65 viasrc +65
set g3 [gates $X3 $n3 $pf]; set s3 [strips $X3 $n3 $pf]
set d3h [expr {$n3 * $pf / 2 + 0.145}]
set xg3 [expr {$X3 - $d3h - 3.2}]                 ;# ys strap, west of the deep n-well
gbar $g3 [expr {$Y3 + $h3}] 1 $wbc $xg3
gbar $g3 [expr {$Y3 - $h3}] -1 $wbc $xg3
r m1 $xg3 [expr {$Y3 - $h3 - 0.76}] [expr {$xg3 + 0.6}] [expr {$Y3 + $h3 + 0.76}]
# M3's strips carry two fingers each, 2/12 of I(M3) (0.72 mA at 4.3 mA): each needs 3 via1
# (0.87 mA) and 3 mcon; 4 of each are drawn. The source (out, odd strips) and drain (d3, even
# strips) buses are two interleaved combs in metal2: a 2.5 um bar below the diffusion's middle
# (source, 2.2 um: 6.2 mA) or above it (drain, 2.5 um: 7.0 mA), reaching out past the gate bar, and a 0.26 um tooth on
# each strip of its net up into the other's half, with the strip's via1 column (1.5 um, 4
# cuts) along bar and tooth. The metal1 of each strip covers 65 % of it (viasrc, viadrn) so
# that source and drain metal1 face each other over the middle fifth only (M3's Cds is on out).
# A tooth carries what its two upper via1 take: with the li bringing the far end's current to
# them, taken as 0.7 of the strip's (0.12 of I(M3), 0.52 mA in 0.73 mA of metal2). The source bar goes down into metal3 at its east end (out riser), the
# drain bar up into d3's metal4 riser through via2 and via3 arrays under it.
set y3s1 [expr {$Y3 - 2.75}]; set y3s2 [expr {$Y3 - 0.55}]   ;# source bar 25.25..27.45
set y3d1 [expr {$Y3 + 0.55}]; set y3d2 [expr {$Y3 + 3.05}]   ;# drain bar 28.55..31.05
set xb1 [expr {[lindex $s3 0] - 0.25}]
set xsb2 [expr {$X3 + 4.0}]                        ;# past the p-well ring's out tap
r m2 $xb1 $y3s1 $xsb2 $y3s2
r m2 $xb1 $y3d1 [expr {$xd3 + 1.63}] $y3d2
foreach x [odds $s3] {
    r via1 [expr {$x - 0.13}] [expr {$Y3 - 1.15}] [expr {$x + 0.13}] [expr {$Y3 + 0.35}]
    em m3_source via [expr {$x - 0.13}] [expr {$Y3 - 1.25}] [expr {$x + 0.13}] [expr {$Y3 + 0.35}] cuts i_m3 0.17
    em m3_source mcon [expr {$x - 0.12}] [expr {$Y3 - $h3}] [expr {$x + 0.12}] [expr {$Y3 + $h3}] cuts i_m3 0.17
    em m3_source met2 [expr {$x - 0.13}] $y3s2 [expr {$x + 0.13}] [expr {$Y3 + 0.35}] y i_m3 0.12
}
foreach x [evens $s3] {
    r via1 [expr {$x - 0.13}] [expr {$Y3 - 0.35}] [expr {$x + 0.13}] [expr {$Y3 + 1.15}]
    set sh [expr {$x == [lindex $s3 0] || $x == [lindex $s3 end] ? 0.09 : 0.17}]   ;# the end strips have one finger
    em m3_drain via [expr {$x - 0.13}] [expr {$Y3 - 0.35}] [expr {$x + 0.13}] [expr {$Y3 + 1.25}] cuts i_m3 $sh
    em m3_drain mcon [expr {$x - 0.12}] [expr {$Y3 - $h3}] [expr {$x + 0.12}] [expr {$Y3 + $h3}] cuts i_m3 $sh
    em m3_drain met2 [expr {$x - 0.13}] [expr {$Y3 - 0.35}] [expr {$x + 0.13}] $y3d1 y i_m3 [expr {$sh * 0.7}]
}
em m3_source met2 $xb1 $y3s1 $xsb2 $y3s2 x i_m3 1
em m3_drain  met2 $xb1 $y3d1 $xd3 $y3d2 x i_m3 1
# p-tap ring of M3's p-well, tied to out through metal1 and via1 on its east side
set rx [expr {$d3h + 0.45}]; set ry [expr {$h3 + 1.05}]   ;# tight: the p-well/deep n-well junction is on out
box values [expr {$X3 - $rx}]um [expr {$Y3 - $ry}]um [expr {$X3 + $rx}]um [expr {$Y3 + $ry}]um
sky130::subconn_guard_draw
r mcon [expr {$X3 + $rx - 0.085}] [expr {$Y3 - 1.7}] [expr {$X3 + $rx + 0.085}] [expr {$Y3 - 1.0}]
r m1 [expr {$X3 + $rx - 0.115}] [expr {$Y3 - 1.76}] [expr {$X3 + $rx + 0.5}] [expr {$Y3 - 0.94}]
r via1 [expr {$X3 + $rx + 0.1}] [expr {$Y3 - 1.65}] [expr {$X3 + $rx + 0.45}] [expr {$Y3 - 0.8}]
# deep n-well with its n-well ring and n-taps (the kit's procedure on the well's box)
set dx3 [expr {$rx + 1.3}]; set dy3 [expr {$ry + 1.3}]
box values [expr {$X3 - $dx3}]um [expr {$Y3 - $dy3}]um [expr {$X3 + $dx3}]um [expr {$Y3 + $dy3}]um
sky130::deep_nwell_draw

# ---- the two 2 pF MIM caps -----------------------------------------------------------
# Csf: mirrored so its bottom-plate (y) contact is on the west, next to the y pin; its
# top plate (ys) faces M3. Nothing is drawn under it: y's plate sees the substrate only.
load lna_cancel_csf
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w $Wc; dict set p l $Lc
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
load lna_cancel
box values ${xcs}um ${ycs}um ${xcs}um ${ycs}um
getcell lna_cancel_csf h child 0 0 parent ${xcs}um ${ycs}um
# Cbf: over the bias resistors (its bottom plate is vdd, a shield for them), mirrored
# so that its vdd contact strip is on the west
load lna_cancel_cbf
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
load lna_cancel
box values ${xcb}um ${ycb}um ${xcb}um ${ycb}um
getcell lna_cancel_cbf h child 0 0 parent ${xcb}um ${ycb}um

# ---- bias resistors (Rls, Rbf) and Mls beside stage 1, under Cbf ----------------------
set res sky130_fd_pr__res_high_po_0p69
set xl0 [expr {$xh0 + 2.5 * $prh}]                 ;# centre of Rls's six segments
set xf0 [expr {$xl0 + 9 * $prh}]                   ;# centre of Rbf's twelve
dev lna_cancel_rls $res $xl0 $Yh l $lrl nx 6 guard 0
dev lna_cancel_rbf $res $xf0 $Yh l $lrf nx 12 guard 0
set xs0 [expr {$xl0 - 2.5 * $prh}]                 ;# segment k's centre: xs0 + k*prh
# in series: Rls vss (segment 0's top) ... pg (5's top); Rbf pg (6's top) ... pgf (17's top)
proc hd {k top} {   ;# metal1 pad of segment k's head, top or bottom: {x1 y1 x2 y2}
    global xs0 prh Yh lrl lrf
    set l [expr {$k < 6 ? $lrl : $lrf}]
    set b [expr {($l - 0.16) / 2}]
    set x [expr {$xs0 + $k * $prh}]
    if {$top} {return [list [expr {$x - 0.295}] [expr {$Yh + $b + 0.025}] [expr {$x + 0.295}] [expr {$Yh + $b + 0.6}]]}
    return [list [expr {$x - 0.295}] [expr {$Yh - $b - 0.6}] [expr {$x + 0.295}] [expr {$Yh - $b - 0.025}]]
}
foreach {k top} {0 0 1 1 2 0 3 1 4 0  6 0 7 1 8 0 9 1 10 0 11 1 12 0 13 1 14 0 15 1 16 0} {
    set a [hd $k $top]; set b [hd [expr {$k + 1}] $top]
    r m1 [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $a 3]
}
set a [hd 5 1]; set b [hd 6 1]                     ;# pg: Rls's end and Rbf's start
r m1 [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $a 3]
dev lna_cancel_mls $nfet $Xm [expr {$Ym + 0.155}] l $Lls w $Wls nf 1 guard 0 botc 0
# Msl, Rls's switch to vss (gate vbc), outside both rings between them; M2c's top vbc bar
# runs on east in metal1 to its gate head
dev lna_cancel_msl $nfet $Xsl [expr {$Ysl + 0.155}] l $L w $Wsw nf 1 guard 0 botc 0
r m1 [expr {[lindex $gc end] + 0.045}] [expr {$Y2c + $hw + 0.46}] [expr {$Xsl + 0.145}] [expr {$Y2c + $hw + 0.76}]
set ring2 [list [expr {$Xm - 1.3}] 1.2 [expr {$xs0 + 17 * $prh + 1.25}] 22.0]   ;# their p-tap ring
box values [lindex $ring2 0]um [lindex $ring2 1]um [lindex $ring2 2]um [lindex $ring2 3]um
sky130::subconn_guard_draw

# ---- bleed mirror: D | 9 Mb | Mpr | 18 Mb | Mpr | 9 Mb | D, one row in an n-well --------
set pfet sky130_fd_pr__pfet_01v8
set pc [list l $Lp w $Wp guard 0]
set hb [expr {$Wp / 2.0}]
set xb [list $XB0]; set row {}
foreach {name nf} {d1 1 mba 9 mpr1 1 mbb 18 mpr2 1 mbc 9 d2 1} {
    set hd [expr {$nf * $pp / 2 + 0.145}]
    set c [expr {[lindex $xb end] + $hd}]
    lappend row $name $nf $c
    lappend xb [expr {$c + $hd + $gapd}]
    set bx($name) $c
}
# Mb gates from the top (pgf), Mpr and the dummies from the bottom; a finger with one head
# is drawn 0.18 um off centre, so each is moved back in line.
foreach {name nf c} $row {
    if {[string match mb* $name]} {
        set v [expr {$name eq "mba" ? {viadrn +45 viasrc -45} : {viadrn -45 viasrc +45}}]
        dev lna_cancel_$name $pfet $c [expr {$Yb + 0.18}] {*}$pc nf $nf topc 1 botc 0 {*}$v
    } else {
        dev lna_cancel_$name $pfet $c [expr {$Yb - 0.18}] {*}$pc nf 1 topc 0 botc 1
    }
}
set sba [strips $bx(mba) 9 $pp]; set sbb [strips $bx(mbb) 18 $pp]; set sbc [strips $bx(mbc) 9 $pp]
set gmb [concat [gates $bx(mba) 9 $pp] [gates $bx(mbb) 18 $pp] [gates $bx(mbc) 9 $pp]]
# pgf bar over the Mb heads; sb bus (upper band), out bus (lower band, on to the east edge)
set ybar1 [expr {$Yb + $hb + 0.205}]; set ybar2 [expr {$ybar1 + 0.5}]
r m1 [expr {[lindex $gmb 0] - 0.145}] $ybar1 [expr {[lindex $gmb end] + 0.145}] $ybar2
# out on the strips that face no Mpr strip (the Mb ends beside Mpr are sb), 19 of 39
set sbS  [concat [odds $sba] [evens $sbb] [evens $sbc]]
set outB [concat [evens $sba] [odds $sbb] [odds $sbc]]
sdbus $sbS [expr {$Yb + 1.0}] [expr {$Yb + 2.3}] [expr {[lindex $sba 0] - 0.25}] [expr {[lindex $sbc end] + 0.25}]
sdbus $outB [expr {$Yb - 2.3}] [expr {$Yb - 1.0}] $xout $W
# EM: a strip takes two of Mb's 36 fingers (0.24 mA at 4.3 mA): 3 via1 (0.87 mA) each.
# sb: the bus goes on up over the pgf bar to 44.95 (2.95 um, 8.3 mA; not over 3 um, whose
# wider spacing Mpr's spr pads lack) as far as pgf's via stack allows (x 75.5), with the two
# sb risers' via arrays on it; should one riser take all the
# bleed current, the bus past the other carries 2/3 of it (share 0.7); the 1.3 um tail east of
# pgf's stack (3.6 mA) feeds 8 of the 36 fingers (0.25). out: from the out riser to n's
# metal3 riser at Mpr1 the bus (metal2 1.3 um, 3.6 mA) has metal3 over it (2.05 um, 13.9 mA)
# with a via2 array along; it passes n's riser in metal2 made 2.05 um tall (5.7 mA) for
# Mbb and Mbc, 0.75 of the bleed current, as far as Mbb's third drain (x 66.5), past which
# 21 of the 36 fingers remain (0.6: 1.3 um, 3.6 mA).
set xsbw [expr {[lindex $sba 0] - 0.25}]; set xsbe [expr {[lindex $sbc end] + 0.25}]
set xsbx 75.5; set ysbt [expr {$Yb + 3.95}]
r m2 $xsbw [expr {$Yb + 1.0}] $xsbx $ysbt
set ybo1 37.95; set ybo2 [expr {$Yb - 1.0}]
set xbo3 [expr {$bx(mpr1) - 0.295 - 0.19 - 0.43}]  ;# metal3 ends 0.43 um short of n's riser
set xbo4 66.5
r m2 [expr {$xbo3 - 1.2}] $ybo1 $xbo4 $ybo2
r m3 $xout $ybo1 $xbo3 $ybo2
via via2 [expr {$xout + 0.05}] [expr {$Yb - 2.25}] [expr {$xbo3 - 0.05}] [expr {$ybo2 - 0.05}]
foreach x [concat $sbS $outB] {
    set y [expr {[lsearch $sbS $x] >= 0 ? $Yb + 1.0 : $Yb - 2.3}]
    em bleed via [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 1.3}] cuts i_mb 0.06
    em bleed mcon [expr {$x - 0.12}] [expr {$Yb - $hb}] [expr {$x + 0.12}] [expr {$Yb + $hb}] cuts i_mb 0.06
}
em bleed met2 $xsbw [expr {$Yb + 1.0}] $xsbx $ysbt x i_mb 0.7
em bleed met2 [expr {$xsbx + 0.2}] [expr {$Yb + 1.0}] $xsbe [expr {$Yb + 2.3}] x i_mb 0.25
em bleed met3 $xout $ybo1 $xbo3 $ybo2 x i_mb 1
em bleed via2 $xout $ybo1 $xbo3 $ybo2 cuts i_mb 1
em bleed met2 $xbo3 $ybo1 $xbo4 $ybo2 x i_mb 0.75
em bleed met2 $xbo4 [expr {$Yb - 2.3}] [lindex $outB end] $ybo2 x i_mb 0.6
# Mpr: n and spr on metal3 pads in the middle band (mirrored between the two)
set xn1 [expr {$bx(mpr1) - 0.295}]; set xp1 [expr {$bx(mpr1) + 0.295}]
set xn2 [expr {$bx(mpr2) + 0.295}]; set xp2 [expr {$bx(mpr2) - 0.295}]
set yn3 36.8                                       ;# n's metal3 line under the row (capm.11)
foreach {xn xp} [list $xn1 $xp1 $xn2 $xp2] {
    r m1 [expr {$xn - 0.13}] [expr {$Yb - 0.85}] [expr {$xn + 0.13}] [expr {$Yb - 0.05}]
    r via1 [expr {$xn - 0.13}] [expr {$Yb - 0.75}] [expr {$xn + 0.13}] [expr {$Yb - 0.15}]
    via via2 [expr {$xn - 0.14}] [expr {$Yb - 0.75}] [expr {$xn + 0.14}] [expr {$Yb - 0.15}]
    r m3 [expr {$xn - 0.19}] $yn3 [expr {$xn + 0.19}] [expr {$Yb - 0.15}]
    r m1 [expr {$xp - 0.13}] [expr {$Yb + 0.05}] [expr {$xp + 0.13}] [expr {$Yb + 0.85}]
    r via1 [expr {$xp - 0.13}] [expr {$Yb + 0.15}] [expr {$xp + 0.13}] [expr {$Yb + 0.75}]
    via via2 [expr {$xp - 0.14}] [expr {$Yb + 0.15}] [expr {$xp + 0.14}] [expr {$Yb + 0.75}]
    r m3 [expr {$xp - 0.19}] [expr {$Yb + 0.15}] [expr {$xp + 0.19}] [expr {$yspr + 0.4}]
}
r m3 $xnv $yn3 [expr {$xn2 + 0.19}] [expr {$yn3 + 0.4}]   ;# n: from its metal4 riser to both Mpr
r m4 $xnv $yn1 [expr {$xnv + 0.5}] [expr {$yn3 + 0.4}]
via via3 [expr {$xnv + 0.09}] [expr {$yn3 + 0.04}] [expr {$xnv + 0.41}] [expr {$yn3 + 0.36}]
# pg: Mpr's bottom heads down to a metal1 line; dummies: gates and strips to the n-well ring
set ypg1 37.4; set ypg2 37.8
r m1 $xpg $ypg1 [expr {$bx(mpr2) + 0.3}] $ypg2
foreach x [list $bx(mpr1) $bx(mpr2)] {r m1 [expr {$x - 0.145}] $ypg1 [expr {$x + 0.145}] [expr {$Yb - $hb - 0.2}]}
set rb1 [expr {[lindex $xb 0] - 1.0}]; set rb2 [expr {[lindex $xb end] - $gapd + 1.0}]
set yrb1 [expr {$yn3 + 0.1}]; set yrb2 [expr {$ybar2 + 0.6}]   ;# its n-well ring
foreach x [list $bx(d1) $bx(d2)] {
    r m1 [expr {$x - 0.145}] [expr {$yrb1 - 0.15}] [expr {$x + 0.145}] [expr {$Yb - $hb - 0.2}]
    foreach sx [list [expr {$x - 0.295}] [expr {$x + 0.295}]] {
        r m1 [expr {$sx - 0.115}] [expr {$Yb + $hb - 0.1}] [expr {$sx + 0.115}] [expr {$yrb2 + 0.15}]
        r mcon [expr {$sx - 0.085}] [expr {$yrb2 - 0.085}] [expr {$sx + 0.085}] [expr {$yrb2 + 0.085}]
    }
    r mcon [expr {$x - 0.085}] [expr {$yrb1 - 0.085}] [expr {$x + 0.085}] [expr {$yrb1 + 0.085}]
}
box values ${rb1}um ${yrb1}um ${rb2}um ${yrb2}um
sky130::nwell_draw

# ---- the eleven 400 ohm units and two dummies, one array: D 4Rb Rpr1 Rb Rpr2 4Rb D -------
dev lna_cancel_rarr sky130_fd_pr__res_high_po_5p73 $XR $Yr l $lu nx 13 guard 1
proc ux {k} {global pr XR; return [expr {$XR + ($k - 6) * $pr}]}   ;# unit k's centre
set yt1 [expr {$Yr + 2.865}]; set yt2 [expr {$Yr + 4.91}]      ;# unit head pads
set yu1 [expr {$Yr - 4.91}];  set yu2 [expr {$Yr - 2.865}]
set ystr [expr {$H - 2.0}]
foreach k {0 1 2 3 4 5 6 8 9 10 11 12} {          ;# tops to the vdd strap
    r m1 [expr {[ux $k] - 1.0}] $yt1 [expr {[ux $k] + 1.0}] $ystr
}
foreach k {0 12} {                                 ;# dummies: both ends on vdd
    r m1 [expr {[ux $k] - 1.0}] $yu1 [expr {[ux $k] + 1.0}] $yt2
}
set ysb1 [expr {$Yr - 3.65}]; set ysb2 [expr {$Yr - 2.95}]      ;# the units' via stacks
set ysb0 [expr {$Yr - 4.3}]                        ;# sb bus (metal3) bottom: 1.25 um off Csf's plate
r m3 [expr {[ux 1] - 2.0}] $ysb0 [expr {[ux 11] + 2.0}] $ysb2
# EM: the nine Rb units are matched 400 ohm in parallel (the bus's few ohm tip none of them
# by 1 %): each carries 1/9 of the bleed current (0.48 mA at 4.3 mA), taken as 0.12. Each has
# 96 mcon at either head, 12 via1 and 4 via2 at its bottom, a metal1 strap 2.0 um wide (5.6
# mA) at its top. The bus (metal3 1.35 um, 9.2 mA) carries at most seven units' current
# towards the risers, taken as all of it.
foreach k {1 2 3 4 6 8 9 10 11} {
    foreach dx {-1.5 0.5} {
        set x [expr {[ux $k] + $dx}]
        via via1 $x [expr {$ysb1 + 0.02}] [expr {$x + 1.0}] [expr {$ysb2 - 0.02}]
        via via2 $x [expr {$ysb1 + 0.05}] [expr {$x + 1.0}] [expr {$ysb2 - 0.05}]
    }
    set x [ux $k]
    em bleed via [expr {$x - 1.5}] $ysb1 [expr {$x + 1.5}] $ysb2 cuts i_mb 0.12
    em bleed via2 [expr {$x - 1.5}] $ysb1 [expr {$x + 1.5}] $ysb2 cuts i_mb 0.12
    em bleed mcon [expr {$x - 2.9}] $yu1 [expr {$x + 2.9}] $yu2 cuts i_mb 0.12
    em bleed mcon [expr {$x - 2.9}] $yt1 [expr {$x + 2.9}] $yt2 cuts i_mb 0.12
    em bleed met1 [expr {$x - 1.0}] $yt2 [expr {$x + 1.0}] $ystr y i_mb 0.12
}
em bleed met3 [expr {[ux 1] - 2.0}] $ysb0 [expr {[ux 11] + 2.0}] $ysb2 x i_mb 1
set yspm1 [expr {$Yr - 4.85}]; set yspm2 [expr {$Yr - 4.3}]     ;# spm: Rpr1 to Rpr2, metal2
r m2 [expr {[ux 5] - 1.0}] $yspm1 [expr {[ux 7] + 1.0}] $yspm2
foreach k {5 7} {via via1 [expr {[ux $k] - 0.9}] [expr {$yspm1 + 0.05}] [expr {[ux $k] + 0.9}] [expr {$yspm2 - 0.05}]}
# spr: Rpr2's top, down in metal4 to the metal3 line that reaches both Mpr
set x7 [ux 7]
via via1 [expr {$x7 - 0.5}] [expr {$yt1 + 0.3}] [expr {$x7 + 0.5}] [expr {$yt2 - 0.3}]
via via2 [expr {$x7 - 0.5}] [expr {$yt1 + 0.3}] [expr {$x7 + 0.5}] [expr {$yt2 - 0.3}]
via via3 [expr {$x7 - 0.5}] [expr {$yt1 + 0.3}] [expr {$x7 + 0.5}] [expr {$yt2 - 0.3}]
r m4 [expr {$x7 - 0.6}] $yspr [expr {$x7 + 0.6}] [expr {$yt2 - 0.25}]
r m3 [expr {$x7 - 0.6}] $yspr [expr {$xp2 + 0.19}] [expr {$yspr + 0.4}]
via via3 [expr {$x7 - 0.5}] [expr {$yspr + 0.04}] [expr {$x7 + 0.5}] [expr {$yspr + 0.36}]
# sb: two metal4 risers from the bleed row's sb bus to the units' sb bus, each sized for all
# of the bleed current: metal4 2.2 um (15 mA), 15 via3 at the top (7.2 mA), 35 via2 and 35
# via3 on the row's bus (16.8 mA)
foreach c [list [expr {$bx(mbb) - 2.5}] [expr {$bx(mbb) + 2.5}]] {
    set x1 [expr {$c - 1.1}]; set x2 [expr {$c + 1.1}]
    via via2 [expr {$x1 + 0.05}] [expr {$Yb + 1.1}] [expr {$x2 - 0.05}] [expr {$ysbt - 0.1}]
    via via3 [expr {$x1 + 0.05}] [expr {$Yb + 1.1}] [expr {$x2 - 0.05}] [expr {$ysbt - 0.1}]
    via via3 [expr {$x1 + 0.05}] [expr {$ysb0 + 0.05}] [expr {$x2 - 0.05}] [expr {$ysb2 - 0.05}]
    r m4 $x1 [expr {$Yb + 1.05}] $x2 $ysb2
    em bleed via2 $x1 [expr {$Yb + 1.0}] $x2 $ysbt cuts i_mb 1
    em bleed via3 $x1 [expr {$Yb + 1.0}] $x2 $ysbt cuts i_mb 1
    em bleed via3 $x1 $ysb0 $x2 $ysb2 cuts i_mb 1
    em bleed met4 $x1 $ysbt $x2 $ysb0 y i_mb 1
}

# ---- Rsb (ys to vdd), three segments in the channel above M3, in its own p-tap ring -----
dev lna_cancel_rsb $res $xrs $yrs l $lrs nx 3 guard 0
set brs [expr {($lrs - 0.16) / 2}]
set xq0 [expr {$xrs - $prh}]; set xq2 [expr {$xrs + $prh}]
set yq1 [expr {$yrs - $brs - 0.6}]; set yq2 [expr {$yrs - $brs - 0.025}]   ;# bottom pads
set yq3 [expr {$yrs + $brs + 0.025}]; set yq4 [expr {$yrs + $brs + 0.6}]   ;# top pads
r m1 [expr {$xq0 - 0.295}] $yq3 [expr {$xrs + 0.295}] $yq4                  ;# 0-1 at the top
r m1 [expr {$xrs - 0.295}] $yq1 [expr {$xq2 + 0.295}] $yq2                  ;# 1-2 at the bottom
set ring3 [list [expr {$xrs - 2.4}] [expr {$yrs - 10.2}] [expr {$xrs + 2.6}] [expr {$yrs + 10.4}]]   ;# its p-tap ring
box values [lindex $ring3 0]um [lindex $ring3 1]um [lindex $ring3 2]um [lindex $ring3 3]um
sky130::subconn_guard_draw
# ys: M3's gate strap up to Rsb's first segment, and over in metal4 to Csf's top plate
r m1 $xg3 [expr {$Y3 + $h3 + 0.7}] [expr {$xg3 + 0.6}] $yq2
r m1 $xg3 $yq1 [expr {$xq0 + 0.295}] $yq2
foreach v {via1 via2 via3} {via $v [expr {$xg3 + 0.03}] 27.6 [expr {$xg3 + 0.57}] 28.4}
r m4 [expr {$xcs + 15.07}] 27.6 [expr {$xg3 + 0.62}] 28.4
# Rsb's last segment to the vdd riser; its ring to stage 1's ring (vss)
r m1 [expr {$xq2 - 0.295}] $yq3 [expr {$xvdd + 1.0}] $yq4
foreach v {via1 via2 via3} {via $v [expr {$xvdd + 0.1}] [expr {$yq3 + 0.02}] [expr {$xvdd + 0.9}] [expr {$yq4 - 0.02}]}
set x [expr {[lindex $ring3 0] - 0.2}]; set y1 [lindex $ring1 3]; set y2 [lindex $ring3 1]
r m1 $x [expr {$y1 - 0.15}] [expr {$x + 0.3}] [expr {$y2 + 0.15}]
r mcon [expr {$x + 0.07}] [expr {$y1 - 0.085}] [expr {$x + 0.24}] [expr {$y1 + 0.085}]
r mcon [expr {$x + 0.07}] [expr {$y2 - 0.085}] [expr {$x + 0.24}] [expr {$y2 + 0.085}]

# ---- out, d3, vdd, vss, pg, pgf, n: the long wires -----------------------------------
# out: one metal3 riser from M2c's out bus past M3's source bar to the bleed row's drains.
# Below M3's source (y 27.45) it carries all of I(M2): 1.6 um (10.9 mA); above, the bleed's
# current: 1.0 um (6.8 mA). M3's source bar comes down into metal3 at its east end (2.0 x 2.2
# um of via2, 25 cuts, 12 mA) and on in metal3 2.2 um wide (15 mA) into the riser.
set ytop [expr {$Yb - 1.0}]                        ;# the bleed's out bus top
r m3 $xrise1 $yo1 $xrise2 $y3s2
r m3 $xout $y3s2 [expr {$xout + 1.0}] $ytop
via via2 [expr {$xsb2 - 2.0}] [expr {$y3s1 + 0.05}] [expr {$xsb2 - 0.05}] [expr {$y3s2 - 0.05}]
r m3 [expr {$xsb2 - 2.05}] $y3s1 $xrise1 $y3s2
em m3_source via2 [expr {$xsb2 - 2.05}] $y3s1 $xsb2 $y3s2 cuts i_m3 1
em m3_source met3 $xsb2 $y3s1 $xrise1 $y3s2 x i_m3 1
em out met3 $xrise1 $yo1 $xrise2 $y3s2 y i_m2 1
em out met3 $xout $y3s2 [expr {$xout + 1.0}] $ybo1 y i_mb 1
# d3: metal4 from M3's drain bar straight up to the top edge, beside vdd; under it via2 and
# via3 arrays (1.5 x 2.4 um: 24 via2, 11.5 mA; 18 via3, 8.6 mA) from the bar; metal4 1.6 um (10.9 mA).
via via2 [expr {$xd3 + 0.05}] [expr {$y3d1 + 0.05}] [expr {$xd3 + 1.55}] [expr {$y3d2 - 0.05}]
via via3 [expr {$xd3 + 0.05}] [expr {$y3d1 + 0.05}] [expr {$xd3 + 1.55}] [expr {$y3d2 - 0.05}]
r m4 $xd3 $y3d1 [expr {$xd3 + 1.6}] $H
em m3_drain via2 $xd3 $y3d1 [expr {$xd3 + 1.6}] $y3d2 cuts i_m3 1
em m3_drain via3 $xd3 $y3d1 [expr {$xd3 + 1.6}] $y3d2 cuts i_m3 1
em m3_drain met4 $xd3 $y3d2 [expr {$xd3 + 1.6}] $H y i_m3 1
# vdd: metal4 riser in the channel (deep n-well ring, Rsb) and one on Cbf's contact strip
# (Cbf's bottom plate, the bleed row's n-well ring, Mls's drain), both to the top strap
set ydn [expr {$Y3 + $dy3 + 0.03}]                ;# the deep n-well's top n-tap line
r m4 $xvdd [expr {$ydn - 0.35}] [expr {$xvdd + 1.0}] $H
r mcon [expr {$xvdd + 0.415}] [expr {$ydn - 0.085}] [expr {$xvdd + 0.585}] [expr {$ydn + 0.085}]
r m1 $xvdd [expr {$ydn - 0.3}] [expr {$xvdd + 1.0}] [expr {$ydn + 0.4}]
foreach v {via1 via2 via3} {via $v [expr {$xvdd + 0.1}] [expr {$ydn - 0.25}] [expr {$xvdd + 0.9}] [expr {$ydn + 0.35}]}
via via3 [expr {$xvdd + 0.1}] [expr {$ystr + 0.2}] [expr {$xvdd + 0.9}] [expr {$H - 0.2}]
set xcv [expr {$xcb - 15.91}]                     ;# Cbf's contact strip (metal4, vdd)
r m4 $xcv [expr {$ycb + 15.2}] [expr {$xcv + 0.48}] $H
r mcon [expr {$rb1 - 0.085}] [expr {$Yb + 0.3}] [expr {$rb1 + 0.085}] [expr {$Yb + 1.1}]
r m1 [expr {$xcv + 0.03}] [expr {$Yb + 0.2}] [expr {$rb1 + 0.15}] [expr {$Yb + 1.2}]
foreach v {via1 via2 via3} {via $v [expr {$xcv + 0.08}] [expr {$Yb + 0.3}] [expr {$xcv + 0.43}] [expr {$Yb + 1.1}]}
via via3 [expr {$xcv + 0.08}] [expr {$ystr + 0.2}] [expr {$xcv + 0.43}] [expr {$H - 0.2}]
# vdd for the wake switch's n-well and inverter (no DC): from the deep n-well's bottom n-tap
# line (li) in metal2 above stage 1's ring, west to the n-tap over Mip
set ydb [expr {$Y3 - $dy3 - 0.03}]                ;# the deep n-well's bottom n-tap line
set xdb [expr {$X3 - $dx3 + 0.8}]
r mcon [expr {$xdb - 0.085}] [expr {$ydb - 0.085}] [expr {$xdb + 0.085}] [expr {$ydb + 0.085}]
r m1 [expr {$xdb - 0.2}] [expr {$ydb - 0.17}] [expr {$xdb + 0.2}] [expr {$ydb + 0.23}]
via via1 [expr {$xdb - 0.18}] [expr {$ydb - 0.15}] [expr {$xdb + 0.18}] [expr {$ydb + 0.21}]
r m2 [expr {$xdb - 0.2}] 22.2 [expr {$xdb + 0.2}] [expr {$ydb + 0.23}]
r m2 [expr {$xt - 0.17}] 22.2 [expr {$xdb + 0.2}] 22.6
r m2 [expr {$xt - 0.17}] [expr {$ynt - 0.2}] [expr {$xt + 0.23}] 22.6
via via1 [expr {$xt - 0.2}] [expr {$ynt - 0.18}] [expr {$xt + 0.2}] [expr {$ynt + 0.18}]
# Mls: drain to Cbf's bottom plate, source (pg) to Rls/Rbf and up to Mpr's gates, gate to n
set xmd [expr {$Xm - 0.395}]; set xms [expr {$Xm + 0.395}]
r m1 [expr {$xmd - 0.13}] [expr {$Ym - 0.8}] [expr {$xmd + 0.13}] [expr {$Ym - 0.0}]
r via1 [expr {$xmd - 0.13}] [expr {$Ym - 0.7}] [expr {$xmd + 0.13}] [expr {$Ym - 0.1}]
r m2 [expr {$xmd - 0.18}] [expr {$Ym - 0.8}] [expr {$xcv + 0.48}] [expr {$Ym - 0.0}]
via via2 [expr {$xcv + 0.03}] [expr {$Ym - 0.75}] [expr {$xcv + 0.43}] [expr {$Ym - 0.05}]
r m1 [expr {$xms - 0.13}] [expr {$Ym + 0.2}] [expr {$xms + 0.13}] [expr {$Ym + 1.0}]
r via1 [expr {$xms - 0.13}] [expr {$Ym + 0.3}] [expr {$xms + 0.13}] [expr {$Ym + 0.9}]
r m2 [expr {$xms - 0.18}] [expr {$Ym + 0.2}] [expr {$xpg + 0.6}] [expr {$Ym + 1.0}]
r m2 $xpg [expr {$Ym + 0.2}] [expr {$xpg + 0.6}] $ypg2
set a [hd 5 1]
via via1 [expr {$xpg + 0.05}] [expr {[lindex $a 1] + 0.075}] [expr {$xpg + 0.55}] [expr {[lindex $a 3] - 0.05}]
via via1 [expr {$xpg + 0.05}] [expr {$ypg1 + 0.02}] [expr {$xpg + 0.55}] [expr {$ypg2 - 0.02}]
r m1 [expr {$Xm - 0.145}] [expr {$Ym + 1.16}] [expr {$Xm + 0.145}] $yn2
foreach v {via1 via2 via3} {via $v [expr {$Xm - 0.3}] [expr {$yn1 + 0.05}] [expr {$Xm + 0.3}] [expr {$yn1 + 0.37}]}
# Rls's first segment (rls0) west in metal2 to Msl's drain; Msl's source east in metal1 to
# the ring's west side; a metal1 vss riser from this ring to the units' ring
set a [hd 0 1]
set yt [lindex $ring2 3]
set xsd [expr {$Xsl - 0.22}]; set xss [expr {$Xsl + 0.22}]    ;# Msl's drain and source strips
set yd1 [expr {$Ysl + 0.05}]; set yd2 [expr {$Ysl + 0.45}]      ;# rls0's metal2, at Rls's head
r m1 [expr {$xsd - 0.13}] [expr {$yd1 - 0.1}] [expr {$xsd + 0.13}] [expr {$yd2 + 0.1}]
r via1 [expr {$xsd - 0.13}] $yd1 [expr {$xsd + 0.13}] $yd2
r m2 [expr {$xsd - 0.18}] [expr {$yd1 - 0.05}] [lindex $a 2] [expr {$yd2 + 0.05}]
r via1 [expr {[lindex $a 0] + 0.165}] $yd1 [expr {[lindex $a 2] - 0.165}] $yd2
set xw2 [lindex $ring2 0]
set ys1 [expr {$Ysl - 0.85}]; set ys2 [expr {$Ysl - 0.45}]      ;# Msl's source link
r m1 [expr {$xss - 0.115}] $ys1 [expr {$xw2 + 0.15}] $ys2
r mcon [expr {$xs0 - 0.085}] [expr {$yt - 0.085}] [expr {$xs0 + 0.085}] [expr {$yt + 0.085}]
# Rls's DC (Mls's current) goes on from Msl to the vss strap in metal1 over the ring's west
# side (0.3 um): through the ring's li1 alone it met about 1.2 kohm (12.8 ohm/sq over the
# drawn lengths), unextracted, in series with Rls's 40 kohm, and the contract keeps DC off
# li1 (failure note 67). The ring's top side keeps its metal1 (a tie, no DC).
r m1 [expr {$xw2 - 0.15}] [expr {$yt - 0.15}] [lindex $a 2] [expr {$yt + 0.15}]
r m1 [expr {$xw2 - 0.15}] 1.0 [expr {$xw2 + 0.15}] [expr {$yt + 0.15}]
r m1 $xvss [expr {$yt - 0.15}] [expr {$xvss + 0.6}] [expr {$Yr - 5.385}]
r mcon [expr {$xvss + 0.215}] [expr {$yt - 0.085}] [expr {$xvss + 0.385}] [expr {$yt + 0.085}]
r mcon [expr {$xvss + 0.215}] [expr {$Yr - 5.62}] [expr {$xvss + 0.385}] [expr {$Yr - 5.45}]
# pgf: Rbf's last segment, under Cbf in metal2, up to Cbf's top plate (metal4) and Mb's bar
set a [hd 17 1]
via via1 [expr {[lindex $a 0] + 0.05}] [expr {[lindex $a 1] + 0.05}] [expr {[lindex $a 2] - 0.05}] [expr {[lindex $a 3] - 0.05}]
r m2 [lindex $a 0] [lindex $a 1] [lindex $a 2] 20.5
r m2 [lindex $a 0] 20.0 [expr {$xpgf + 0.6}] 20.5
r m2 $xpgf 20.0 [expr {$xpgf + 0.6}] [expr {$yn3 + 0.8}]
via via2 [expr {$xpgf + 0.05}] [expr {$yn3 + 0.05}] [expr {$xpgf + 0.55}] [expr {$yn3 + 0.75}]
via via3 [expr {$xpgf + 0.05}] [expr {$yn3 + 0.05}] [expr {$xpgf + 0.55}] [expr {$yn3 + 0.75}]
r m4 [expr {$xpgf - 0.1}] [expr {$ycb + 15.2}] [expr {$xpgf + 0.7}] [expr {$ybar2 + 0.1}]
foreach v {via1 via2 via3} {via $v [expr {$xpgf + 0.05}] [expr {$ybar1 + 0.02}] [expr {$xpgf + 0.55}] [expr {$ybar2 - 0.02}]}

# ---- the replica branch and the level shifter: their DC paths --------------------------
# Replica: vdd, Rpr1, spm, Rpr2, spr, Mpr (two fingers, mpr1 and mpr2), n, M2rc and M2r (one
# finger each at xr1 and xr2), vss: I(Mpr) = I(M2r), 0.23 mA at the design's I(M2) 7.6 mA
# (2 of M2's 70 fingers; ff_cold reads 0.21 mA), so a limit of 0.29 mA for the whole of it
# or 0.15 mA for one finger's half. Named i_mpr from Rpr1 to n's metal4 line, i_m2r from
# n's via3 down. The least: one via3 from n's metal3 line to its metal4 riser at xnv (0.48
# mA, all of it); one via3 and two via1 at each M2rc's n, one via2 at each Mpr pad (half).
# The metal4 bar joining the two m2rd straps carries no DC (the halves are alike).
foreach k {5 7} {
    set x [ux $k]
    em replica mcon [expr {$x - 2.9}] $yt1 [expr {$x + 2.9}] $yt2 cuts i_mpr 1
    em replica mcon [expr {$x - 2.9}] $yu1 [expr {$x + 2.9}] $yu2 cuts i_mpr 1
    em replica via [expr {$x - 1.0}] $yspm1 [expr {$x + 1.0}] $yspm2 cuts i_mpr 1
}
em replica met1 [expr {[ux 5] - 1.0}] $yt2 [expr {[ux 5] + 1.0}] $ystr y i_mpr 1    ;# Rpr1 to the vdd strap
em replica met2 [expr {[ux 5] + 1.0}] $yspm1 [expr {$x7 - 1.0}] $yspm2 x i_mpr 1   ;# spm
foreach v {via via2 via3} {
    em replica $v [expr {$x7 - 0.6}] $yt1 [expr {$x7 + 0.6}] $yt2 cuts i_mpr 1      ;# spr's stack on Rpr2
}
em replica met4 [expr {$x7 - 0.6}] [expr {$yspr + 0.4}] [expr {$x7 + 0.6}] $yt1 y i_mpr 1
em replica via3 [expr {$x7 - 0.6}] $yspr [expr {$x7 + 0.6}] [expr {$yspr + 0.4}] cuts i_mpr 1
em replica met3 [expr {$x7 + 0.6}] $yspr [expr {$xp1 - 0.19}] [expr {$yspr + 0.4}] x i_mpr 1
em replica met3 [expr {$xp1 + 0.19}] $yspr [expr {$xp2 - 0.19}] [expr {$yspr + 0.4}] x i_mpr 0.5
foreach xp [list $xp1 $xp2] xn [list $xn1 $xn2] {
    em replica met3 [expr {$xp - 0.19}] [expr {$Yb + 0.75}] [expr {$xp + 0.19}] $yspr y i_mpr 0.5
    em replica met3 [expr {$xn - 0.19}] [expr {$yn3 + 0.4}] [expr {$xn + 0.19}] [expr {$Yb - 0.75}] y i_mpr 0.5
    foreach v {via via2} {
        em replica $v [expr {$xp - 0.2}] [expr {$Yb + 0.1}] [expr {$xp + 0.2}] [expr {$Yb + 0.8}] cuts i_mpr 0.5
        em replica $v [expr {$xn - 0.2}] [expr {$Yb - 0.8}] [expr {$xn + 0.2}] [expr {$Yb - 0.1}] cuts i_mpr 0.5
    }
    foreach x [list $xp $xn] {
        em replica mcon [expr {$x - 0.12}] [expr {$Yb - $hb}] [expr {$x + 0.12}] [expr {$Yb + $hb}] cuts i_mpr 0.5
    }
}
em replica met3 [expr {$xnv + 0.5}] $yn3 [expr {$xn1 - 0.19}] [expr {$yn3 + 0.4}] x i_mpr 1
em replica met3 [expr {$xn1 + 0.19}] $yn3 [expr {$xn2 - 0.19}] [expr {$yn3 + 0.4}] x i_mpr 0.5
em replica via3 $xnv $yn3 [expr {$xnv + 0.5}] [expr {$yn3 + 0.4}] cuts i_mpr 1
em replica met4 $xnv $yn2 [expr {$xnv + 0.5}] $yn3 y i_mpr 1
em replica met4 [expr {$xr2 - 0.06}] $yn1 $xnv $yn2 x i_mpr 1
em replica met4 [expr {$xr1 + 0.38}] $yn1 [expr {$xr2 - 0.38}] $yn2 x i_mpr 0.5
foreach xd [list [expr {$xr1 - 0.22}] [expr {$xr2 + 0.22}]] xn [list [expr {$xr1 + 0.22}] [expr {$xr2 - 0.22}]] {
    # n down to M2rc's drain; m2rd from M2rc's source to M2r's drain; M2r's source (xn) into
    # M2's vss bus
    em replica via3 [expr {$xn - 0.2}] $yn1 [expr {$xn + 0.2}] $yn2 cuts i_m2r 0.5
    em replica met3 [expr {$xn - 0.19}] [expr {$Y2c + 0.35}] [expr {$xn + 0.19}] $yn1 y i_m2r 0.5
    foreach v {via via2} {
        em replica $v [expr {$xn - 0.2}] [expr {$Y2c - 0.5}] [expr {$xn + 0.2}] [expr {$Y2c + 0.4}] cuts i_m2r 0.5
        em replica $v [expr {$xd - 0.2}] [expr {$Y2c - 2.85}] [expr {$xd + 0.2}] [expr {$Y2c - 1.15}] cuts i_m2r 0.5
        em replica $v [expr {$xd - 0.2}] [expr {$Y2 + 0.85}] [expr {$xd + 0.2}] [expr {$Y2 + 2.65}] cuts i_m2r 0.5
    }
    em replica met3 [expr {$xd - 0.19}] [expr {$Y2 + 2.65}] [expr {$xd + 0.19}] [expr {$Y2c - 2.85}] y i_m2r 0.5
    em replica via [expr {$xn - 0.2}] [expr {$Y2 - 3.0}] [expr {$xn + 0.2}] [expr {$Y2 - 0.3}] cuts i_m2r 0.5
    foreach x [list $xd $xn] {
        foreach yc [list $Y2 $Y2c] {
            em replica mcon [expr {$x - 0.12}] [expr {$yc - $hw}] [expr {$x + 0.12}] [expr {$yc + $hw}] cuts i_m2r 0.5
        }
    }
}
# Level shifter: vdd, Cbf's contact strip (metal4) and its via3 column onto Cbf's bottom
# plate (metal3), via2 under the column, metal2 to Mls's drain, Mls, pg (metal2 to Rls's last
# segment), Rls's six segments, rls0 (metal2 to Msl's drain), Msl, vss. I(Mls) = I(Rls) =
# I(Msl), the gate-source drop of Mls over 40 kohm: under 0.01 mA (ff_cold 0.007 mA; none at
# ss_cold, where Mls is cut off); the least is one via1 (0.29 mA) onto pg's bar.
em shifter via3 $xcv [expr {$ystr + 0.1}] [expr {$xcv + 0.48}] [expr {$H - 0.1}] cuts i_mls 1
em shifter met4 $xcv $Ym [expr {$xcv + 0.48}] $ystr y i_mls 1
em shifter via3 $xcv [expr {$ycb - 16.6}] [expr {$xcv + 0.48}] [expr {$ycb + 15.4}] cuts i_mls 1
em shifter via2 $xcv [expr {$Ym - 0.8}] [expr {$xcv + 0.48}] $Ym cuts i_mls 1
em shifter met2 [expr {$xmd + 0.2}] [expr {$Ym - 0.8}] $xcv $Ym x i_mls 1
em shifter via [expr {$xmd - 0.2}] [expr {$Ym - 0.8}] [expr {$xmd + 0.2}] $Ym cuts i_mls 1
em shifter via [expr {$xms - 0.2}] [expr {$Ym + 0.2}] [expr {$xms + 0.2}] [expr {$Ym + 1.0}] cuts i_mls 1
foreach x [list $xmd $xms] {
    em shifter mcon [expr {$x - 0.12}] [expr {$Ym - 1.0}] [expr {$x + 0.12}] [expr {$Ym + 1.0}] cuts i_mls 1
}
em shifter met2 [expr {$xms + 0.2}] [expr {$Ym + 0.2}] $xpg [expr {$Ym + 1.0}] x i_mls 1
set a [hd 5 1]
em shifter met2 $xpg [expr {$Ym + 1.0}] [expr {$xpg + 0.6}] [lindex $a 1] y i_mls 1
em shifter via $xpg [lindex $a 1] [expr {$xpg + 0.6}] [lindex $a 3] cuts i_mls 1
em shifter met1 [lindex $a 2] [lindex $a 1] $xpg [lindex $a 3] x i_mls 1
set bh [expr {($lrl - 0.16) / 2}]
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$xs0 + $k * $prh}]
    em shifter mcon [expr {$x - 0.35}] [expr {$Yh + $bh - 0.1}] [expr {$x + 0.35}] [expr {$Yh + $bh + 2.2}] cuts i_mls 1
    em shifter mcon [expr {$x - 0.35}] [expr {$Yh - $bh - 2.2}] [expr {$x + 0.35}] [expr {$Yh - $bh + 0.1}] cuts i_mls 1
}
foreach {k top} {0 0 1 1 2 0 3 1 4 0} {
    set a [hd $k $top]
    em shifter met1 [lindex $a 2] [lindex $a 1] [expr {[lindex $a 2] + $prh - 0.59}] [lindex $a 3] x i_mls 1
}
set a [hd 0 1]
em shifter via [lindex $a 0] $yd1 [lindex $a 2] $yd2 cuts i_mls 1
em shifter met2 [expr {$xsd + 0.2}] [expr {$yd1 - 0.05}] [lindex $a 0] [expr {$yd2 + 0.05}] x i_mls 1
em shifter via [expr {$xsd - 0.2}] $yd1 [expr {$xsd + 0.2}] $yd2 cuts i_mls 1
foreach x [list $xsd $xss] {
    em shifter mcon [expr {$x - 0.12}] [expr {$Ysl - 1.0}] [expr {$x + 0.12}] [expr {$Ysl + 1.0}] cuts i_mls 1
}
em shifter met1 [expr {$xss + 0.2}] $ys1 [expr {$xw2 - 0.15}] $ys2 x i_mls 1
em shifter met1 [expr {$xw2 - 0.15}] 1.6 [expr {$xw2 + 0.15}] $ys1 y i_mls 1

# ---- straps: vss along the bottom edge, vdd along the top edge -------------------------
r m1 0 0 $W 1.6
r m2 0 0 $W 1.6
r m3 0 0 [lindex $ring2 0] 1.6                    ;# metal3 1.6 um only where no MIM plate is near (capm.2b)
r m3 [expr {[lindex $ring2 0] - 0.2}] 0 $W 0.85    ;# under Cbf 0.85 um: 1.25 um off its bottom plate
r m4 0 0 $W 1.6                                    ;# metal4 over the whole strap
via via1 0.2 0.2 [expr {$W - 0.2}] 1.4
via via2 0.2 0.25 [expr {[lindex $ring2 0] - 0.2}] 1.35
via via2 [expr {[lindex $ring2 0] + 0.2}] 0.1 [expr {$W - 0.2}] 0.75
via via3 0.2 0.25 [expr {[lindex $ring2 0] - 0.2}] 1.35
via via3 [expr {[lindex $ring2 0] + 0.2}] 0.1 [expr {$W - 0.2}] 0.75
# EM: the vss strap takes all of the cell's vss current (7.9 mA) wherever the pin is joined:
# metal1, metal2, metal3 and metal4 in parallel, stitched by rows of via1, via2 and via3 along
# it, share it by their sheet conductance (met1, met2 0.125 ohm/sq; met3, met4 0.047): west of
# Cbf 0.14, 0.14, 0.36, 0.36; under Cbf (metal3 0.85 um) 0.17, 0.17, 0.23, 0.44. Taken as 0.2,
# 0.2, 0.4 (west) or 0.3 (under Cbf) and 0.5.
set xv3 [lindex $ring2 0]
em vss met1 0 0 $W 1.6 x i_vss 0.2
em vss met2 0 0 $W 1.6 x i_vss 0.2
em vss met3 0 0 [expr {$xv3 - 0.2}] 1.6 x i_vss 0.4
em vss met3 $xv3 0 $W 0.85 x i_vss 0.3
em vss met4 0 0 $W 1.6 x i_vss 0.5
r mcon [expr {[lindex $ring1 0] + 0.4}] 0.715 [expr {[lindex $ring1 2] - 0.4}] 0.885   ;# stage 1's ring onto the strap
r mcon [expr {[lindex $ring2 0] + 0.4}] 1.115 [expr {[lindex $ring2 2] - 0.4}] 1.285   ;# the bias resistors' ring too
r m1 0 $ystr $W $H
r m2 0 $ystr $W $H
r m3 0 $ystr $W $H
via via1 0.2 [expr {$ystr + 0.2}] [expr {$W - 0.2}] [expr {$H - 0.2}]
via via2 0.2 [expr {$ystr + 0.25}] [expr {$W - 0.2}] [expr {$H - 0.25}]
# EM: the vdd strap (2.0 um of metal1, metal2 and metal3, stitched by via1 and via2 rows)
# takes the cell's vdd current (4.6 mA: the bleed, the reference, Mls); by sheet conductance
# metal3 carries 0.57, metal1 and metal2 0.21 each: taken as 0.7 and 0.3. Rpr1's top strap
# and Cbf's contact strip are the replica's and the level shifter's paths, above.
em vdd met1 0 $ystr $W $H x i_vdd 0.3
em vdd met2 0 $ystr $W $H x i_vdd 0.3
em vdd met3 0 $ystr $W $H x i_vdd 0.7

# ---- pins: every port labelled on metal at the cell edge --------------------------------
r m1 0 $yv1 0.6 $yv2
r m3 0 18.6 1.2 24.0                               ;# y: a stub of Csf's bottom plate
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
pin vbn m1 0 $yv1 0.4 $yv2
pin x   m2 0 [expr {$Y2 - 0.5}] 0.4 [expr {$Y2 + 0.5}]
pin y   m3 0 18.6 0.4 19.4
pin vbc m1 0 [expr {$Y2c + $hw + 0.16}] 0.4 [expr {$Y2c + $hw + 0.16 + $wbc}]
pin out m2 [expr {$W - 0.4}] [expr {$Yb - 2.3}] $W [expr {$Yb - 1.0}]
pin vdd m2 0 $ystr $W $H
pin vss m2 0 0 $W 1.6
pin d3  m4 $xd3 [expr {$H - 0.4}] [expr {$xd3 + 1.6}] $H
# wk: metal1 on the west edge at y 18.0-18.2, above x's pin (metal2, y 7.5-8.5) and below
# vbc's (metal1, y 20.4), on the edge where lna_bias's vbn and vbc routes come in
pin wk  m1 0 $ywl1 0.4 $ywl2

gds write $out
# the electromigration sidecar: one line a segment that carries DC current
set f [open "[file rootname $out].em" w]
puts $f "# lna_cancel: segments that carry DC current (layout/lna_cancel.tcl), um, top cell"
puts $f "# path  layer  x1  y1  x2  y2  flow  current  share"
foreach l $emlines {puts $f $l}
close $f
quit -noprompt
