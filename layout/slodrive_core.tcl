# slodrive_core: the drawn core of Slodrive (cascode, replica bias with its follower, MIM network).
# Magic Tcl, run by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/slodrive_core.tcl
# Every device comes from the kit's generators (sky130::*); this script places them and writes the
# straight metal and vias between them. It writes build/layout/slodrive_core.mag (with the generated
# device cells beside it), build/layout/slodrive_core.gds, the LEF abstract
# build/layout/slodrive_core.lef and build/layout/lod.txt (the gain array's sa, sb, sd as drawn);
# none is committed.
#
# Floor plan (um, origin at the lower left; 536 x 332.6):
#   y   0-167   Cvb (10 x 5 stacked units) and Cr (5 x 5), their signal bars on top
#   y 172-183   lower row: NMOS mirror (L = 2), MS, MC, Mpd, MNU, the long poly resistors lying flat
#   y 184-202   the channel: one met2 track a net; each terminal drops to its track on met3
#   y 203-222   upper row: Rq, the gain array (x 38-115: M1 with the replica MR abutted in its
#               diffusion, M2 with MRC in line; every finger contacted at both ends), natives,
#               PMOS mirror, Rd
#   y 201-204   met4 vdd strap over the upper row's vdd drops (PMOS mirror, Rd, Cvdd)
#   y 205-223   on met5 over the upper row: g's feed (x 31-81) and vcas's strap from the M2 rows
#               to Ccas (x 40-441), which comes down into Ccas's signal bar at x 431-441
#   x 117-127   met5 column from Cvb's signal bar (y 164) up to the vb strap beside the vb pin
#   x 112-115   met3 column from the upper stacks' vss sheet down to the array's vss rail
#   y 224-330   Cin, Cout, the small MIMs, and the stacks Cd, Cvdd, Ccas, their signal bars below
# rfin enters at the left edge (Cin), rfout leaves at the right edge (from Cout along the top, on
# 5 um of met4 under 3 um of met5).

drc off
snap internal
units microns
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
load slodrive_core -force
select top cell
erase *

# ---------------------------------------------------------------- drawing primitives
proc R {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
# a via of the given kind centred at (x, y), w by h, with both metals 0.1 um larger all round
proc V {kind x y {w 0} {h 0}} {
    array set lo {via1 metal1 via2 metal2 via3 metal3 via4 metal4}
    array set hi {via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    array set mn {via1 0.26 via2 0.28 via3 0.32 via4 1.18}
    if {$w < $mn($kind)} {set w $mn($kind)}
    if {$h < $mn($kind)} {set h $mn($kind)}
    set e [expr {$kind eq "via4" ? 0.2 : 0.1}]
    set x0 [expr {$x - $w/2}]; set x1 [expr {$x + $w/2}]
    set y0 [expr {$y - $h/2}]; set y1 [expr {$y + $h/2}]
    R $lo($kind) [expr {$x0-$e}] [expr {$y0-$e}] [expr {$x1+$e}] [expr {$y1+$e}]
    R $hi($kind) [expr {$x0-$e}] [expr {$y0-$e}] [expr {$x1+$e}] [expr {$y1+$e}]
    R $kind $x0 $y0 $x1 $y1
}
# a stack of vias from metal a to metal b (1..5) at (x, y)
proc VS {a b x y {w 0} {h 0}} {
    for {set k $a} {$k < $b} {incr k} { V via$k $x $y $w $h }
}
# a two-cut via2 (0.28 x 0.68 um: two 0.2 um cuts) on a 0.85 um met2 bus, under a 0.46 um met3 strap
proc V2 {x y} {
    R metal2 [expr {$x-0.24}] [expr {$y-0.425}] [expr {$x+0.24}] [expr {$y+0.425}]
    R metal3 [expr {$x-0.23}] [expr {$y-0.44}] [expr {$x+0.23}] [expr {$y+0.44}]
    R via2 [expr {$x-0.14}] [expr {$y-0.34}] [expr {$x+0.14}] [expr {$y+0.34}]
}
proc place {gen name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$gen $name {*}$args
    select clear
}

# ---------------------------------------------------------------- MOS devices
# A MOS from the kit's generator with its lower left at (x, y), w a finger, nf fingers. The script
# adds: via1 on every source column (even columns, lower half) and drain column (odd, upper half),
# a met2 bus over each half (S below, D above), and met1 bars joining the gate contacts at the top
# and the bottom, closed by a met1 strap at the left (gs = l) or right (gs = r) end.
# Geometry of the generated cell: S/D columns 0.23 um wide on met1, pitch l + 0.29 (0.48 at
# L = 0.15, where the generator alternates the gate contacts), column 0 centred 0.145 um in
# (0.325 for PMOS, inside its n-well).
# With both = 1 (the gain array) every finger is contacted at both ends: the generator's own keys
# min_allc (the length below which it alternates the contacts) and min_effl (the pitch it stretches
# to) give a pitch of 0.54 um at L = 0.15, where two 0.33 um poly heads keep 0.21 um apart.
# gs = n: no end strap (a device abutted between two others).
array set MOS {}
proc mos {name type w l nf x y {gs l} {both 0}} {
    global MOS
    switch $type {
        n   {set gen sky130_fd_pr__nfet_01v8;     set c0 0.145; set cy 0.44; set h [expr {$w + 0.88}]}
        nat {set gen sky130_fd_pr__nfet_03v3_nvt; set c0 0.145; set cy 0.44; set h [expr {$w + 0.88}]}
        p   {set gen sky130_fd_pr__pfet_01v8;     set c0 0.325; set cy 0.50; set h [expr {$w + 1.00}]}
    }
    if {$both && $l < 0.2} {
        set pitch 0.54
        place $gen $name $x $y w $w l $l nf $nf guard 0 min_allc 0.1 min_effl 0.25
    } else {
        set pitch [expr {$l < 0.2 ? 0.48 : $l + 0.29}]
        place $gen $name $x $y w $w l $l nf $nf guard 0
    }
    set xl [expr {$x + $c0 - 0.115}]
    set xr [expr {$x + $c0 + $nf*$pitch + 0.115}]
    set ym [expr {$y + $h/2.0}]
    set ylo [expr {$y + $cy}]; set yhi [expr {$y + $h - $cy}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + $c0 + $k*$pitch}]
        if {$k % 2 == 0} { set a $ylo; set b [expr {$ym - 0.15}] } else { set a [expr {$ym + 0.15}]; set b $yhi }
        R metal1 [expr {$cx-0.16}] $a [expr {$cx+0.16}] $b
        R via1 [expr {$cx-0.13}] [expr {$a+0.06}] [expr {$cx+0.13}] [expr {$b-0.06}]
    }
    # the two buses 0.3 um apart (met2.3b: a bus over 3 um wide wants 0.28 um to the next)
    R metal2 [expr {$xl-0.1}] $ylo [expr {$xr+0.1}] [expr {$ym - 0.15}]
    R metal2 [expr {$xl-0.1}] [expr {$ym + 0.15}] [expr {$xr+0.1}] $yhi
    # gate bars over the contact rows, then the end strap
    set gx0 [expr {$x + $c0 + 0.1}]; set gx1 [expr {$x + $c0 + $nf*$pitch - 0.1}]
    set bb0 [expr {$y - 0.15}]; set bb1 [expr {$y + 0.29}]
    set tb0 [expr {$y + $h - 0.29}]; set tb1 [expr {$y + $h + 0.15}]
    if {$gs eq "l"} { set sx0 [expr {$xl - 0.5}]; set sx1 [expr {$xl - 0.2}]; set gx0 $sx0
    } elseif {$gs eq "r"} { set sx0 [expr {$xr + 0.2}]; set sx1 [expr {$xr + 0.5}]; set gx1 $sx1
    } else { set sx0 [expr {($xl + $xr)/2 - 0.15}]; set sx1 [expr {$sx0 + 0.3}] }
    R metal1 $gx0 $bb0 $gx1 $bb1
    R metal1 $gx0 $tb0 $gx1 $tb1
    if {$gs ne "n"} { R metal1 $sx0 $bb0 $sx1 $tb1 }
    set MOS($name) [dict create x0 $xl x1 $xr y0 $y y1 [expr {$y+$h}] ym $ym \
        s [list [expr {($ylo + $ym - 0.15)/2}]] d [list [expr {($yhi + $ym + 0.15)/2}]] \
        gx [expr {($sx0+$sx1)/2}] gb [expr {($bb0+$bb1)/2}] gt [expr {($tb0+$tb1)/2}] \
        gbo [expr {$bb0-0.05}] gto [expr {$tb1+0.05}] \
        bar [list $bb0 $bb1 $tb0 $tb1] nf $nf pitch $pitch \
        dx0 [expr {$x + $c0 - 0.145}] dx1 [expr {$x + $c0 + $nf*$pitch + 0.145}] \
        ge0 [expr {$x + $c0 + ($pitch - $l)/2}] ge1 [expr {$x + $c0 + $nf*$pitch - ($pitch - $l)/2}] sd [expr {$pitch - $l}]]
    return [expr {$xr + 0.5}]
}
proc mget {name key} { global MOS; return [dict get $MOS($name) $key] }

# ---------------------------------------------------------------- taps
# substrate (psub) or n-well (nsub) tap strip, x0..x1 at y0..y0+0.6, with li and met1 over it
proc tap {kind x0 x1 y0} {
    set y1 [expr {$y0 + 0.6}]
    switch $kind {
        p   { set d psubdiff;   set c psubdiffcont }
        n   { set d nsubdiff;   set c nsubdiffcont }
        mvp { set d mvpsubdiff; set c mvpsubdiffcont }
    }
    R $d $x0 $y0 $x1 $y1
    R $c [expr {$x0+0.12}] [expr {$y0+0.215}] [expr {$x1-0.12}] [expr {$y1-0.215}]
    R locali [expr {$x0+0.04}] [expr {$y0+0.135}] [expr {$x1-0.04}] [expr {$y1-0.135}]
    R viali [expr {$x0+0.2}] [expr {$y0+0.215}] [expr {$x1-0.2}] [expr {$y1-0.215}]
    R metal1 [expr {$x0+0.1}] [expr {$y0+0.15}] [expr {$x1-0.1}] [expr {$y1-0.15}]
}

# ---------------------------------------------------------------- resistors
# res_high_po of a drawable width (0.35, 0.69, 1.41, 2.85, 5.73 um) from the kit's generator, turned
# to lie along x with its lower left at (x, y); returns the centres of its two end contacts, where a
# via1 lands on its met1 (the generator's heads are 2.16 um long).
proc resx {name w l x y} {
    set wn [string map {. p} [format %.2f $w]]
    place sky130_fd_pr__res_high_po_$wn $name 0 0 w $w l $l guard 0
    select cell $name
    what -list
    clockwise 90
    set bb [box values]
    set dx [expr {$x - [lindex $bb 0]}]; set dy [expr {$y - [lindex $bb 1]}]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
    set yc [expr {$y + $w/2.0}]
    return [list [list [expr {$x + 1.08}] $yc] [list [expr {$x + $l + 3.08}] $yc]]
}
# the same, standing (along y), lower left at (x, y); returns its bottom and top contact centres
proc resy {name w l x y} {
    set wn [string map {. p} [format %.2f $w]]
    place sky130_fd_pr__res_high_po_$wn $name $x $y w $w l $l guard 0
    set xc [expr {$x + $w/2.0}]
    return [list [list $xc [expr {$y + 1.08}]] [list $xc [expr {$y + $l + 3.08}]]]
}

# ---------------------------------------------------------------- stacked MIM blocks
# nx by ny units of cap_mim_m3_1 (30 x 30 um) under a mirrored cap_mim_m3_2 (29.6 x 30 um; the
# narrower top cap keeps the m3_1 unit's own bottom-plate contact, a met4 strip at its right,
# 1.56 um from cap2m, and the two cap contacts coincide). Middle plate (met4) = the signal net;
# met3 below and met5 above = vss. Per column: the met4 plates made one, the m3_2 units' met5
# contact strips joined into a rail (signal), the met5 top plates joined (vss). A 3.2 um met5 bar
# on side `side` joins the rails (signal), one on the other side joins the top plates (vss) and
# drops to the met3 sheet beside the block. Unit pitch 35.2 x 31.4 um (met4.5b, met5.2, cap2m.11).
set PX 35.2; set PY 31.4
array set STK {}
proc stack {name nx ny X0 Y0 side} {
    global PX PY STK
    for {set i 0} {$i < $nx} {incr i} {
        set X [expr {$X0 + $i*$PX}]
        for {set j 0} {$j < $ny} {incr j} {
            set Y [expr {$Y0 + $j*$PY}]
            place sky130_fd_pr__cap_mim_m3_1 ${name}a${i}_${j} [expr {$X-15.93}] [expr {$Y-15.2}] w 30 l 30 ccov +98.649
            place sky130_fd_pr__cap_mim_m3_2 ${name}b${i}_${j} [expr {$X-18.93}] [expr {$Y-15.405}] w 29.6 l 30
            select cell ${name}b${i}_${j}
            what -list
            sideways
            select clear
        }
        set Yt [expr {$Y0 + ($ny-1)*$PY}]
        R metal4 [expr {$X-18.82}] [expr {$Y0-15.4}] [expr {$X+14.27}] [expr {$Yt+15.4}]
        if {$side eq "top"} {
            R metal5 [expr {$X-18.93}] [expr {$Y0-15.405}] [expr {$X-17.33}] [expr {$Yt+19.0}]
            R metal5 [expr {$X-15.65}] [expr {$Y0-19.0}] [expr {$X+13.79}] [expr {$Yt+14.92}]
        } else {
            R metal5 [expr {$X-18.93}] [expr {$Y0-19.0}] [expr {$X-17.33}] [expr {$Yt+15.405}]
            R metal5 [expr {$X-15.65}] [expr {$Y0-14.92}] [expr {$X+13.79}] [expr {$Yt+19.0}]
        }
    }
    set Xl [expr {$X0 - 18.93}]; set Xr [expr {$X0 + ($nx-1)*$PX + 15.93}]
    set Yt [expr {$Y0 + ($ny-1)*$PY}]
    if {$side eq "top"} { set yn [expr {$Yt+17.4}]; set yv [expr {$Y0-20.6}] } else { set yn [expr {$Y0-20.6}]; set yv [expr {$Yt+17.4}] }
    R metal5 $Xl $yn [expr {$Xr-2.14}] [expr {$yn+3.2}]
    R metal5 $Xl $yv [expr {$Xr-2.14}] [expr {$yv+3.2}]
    # the vss sheet, reaching under the vss bar, and the bar's drop to it at both ends of the bar
    if {$side eq "top"} { R metal3 $Xl $yv $Xr [expr {$Yt+15.2}] } else { R metal3 $Xl [expr {$Y0-15.2}] $Xr [expr {$yv+3.2}] }
    foreach xc [list [expr {$Xl+1.0}] [expr {$Xr-3.5}]] {
        V via4 $xc [expr {$yv+1.6}] 1.18 1.18
        V via3 $xc [expr {$yv+1.6}] 1.2 1.2
    }
    set STK($name) [dict create x0 $Xl x1 $Xr yn [expr {$yn+1.6}] yv [expr {$yv+1.6}]]
}

# ---------------------------------------------------------------- single MIM units
# cap_mim_m3_1 with its lower left at (x, y): top plate on met4 over the cap, bottom plate on met3
# with its contact strip (met4) at the right. Returns the cap's met4 top and the strip's centre.
proc mim1 {name w x y} {
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y w $w l $w
    # internal: met3 [-w/2-0.2-0.73, w/2+0.2+0.73 ... ]: measured on the 20, 27.9 and 30 um units
    set hw [expr {$w/2.0}]
    set cx [expr {$x + $hw + 0.2}]; set cy [expr {$y + $hw + 0.2}]
    return [dict create cx $cx cy $cy capx1 [expr {$cx + $hw}] strip [expr {$cx + $hw + 1.4}]]
}


# ---------------------------------------------------------------- drops and tracks
# The channel (y 184-201) holds one met2 track a net. A terminal drops to its net's track on met3
# (0.46 um wide), with a via2 at each end; a drop crosses other tracks and buses with no via. The
# drops are recorded so that two that would touch stop the script instead of shorting two nets.
array set TRK {vbr 184.5 vfc 185.5 vbf 186.5 x 187.5 xg 188.5 vss 189.5 iref 190.5 vs 191.5
               q 192.5 vd 193.5 m 194.5 r 195.5 pg 196.5 vcas 197.5 vb 198.5 vdd 199.5 vdamp 200.5}
array set TX {}
set DROPS {}
proc drop {net x y {from m2} {w 0.46}} {
    global TRK TX DROPS
    set yt $TRK($net)
    set a [expr {min($y, $yt) - 0.24}]; set b [expr {max($y, $yt) + 0.24}]
    foreach d $DROPS {
        lassign $d n2 x2 a2 b2 w2
        if {$n2 ne $net && abs($x - $x2) < 0.34 + ($w + $w2)/2 && $a < $b2 + 0.3 && $a2 < $b + 0.3} {
            global CLASH
            lappend CLASH "drop $net at $x ($y) would touch drop $n2 at $x2"
        }
    }
    lappend DROPS [list $net $x $a $b $w]
    R metal3 [expr {$x-$w/2}] $a [expr {$x+$w/2}] $b
    if {$from eq "m1"} { V via1 $x $y }
    if {$from ne "m3"} { V via2 $x $y }
    V via2 $x $yt
    if {![info exists TX($net)]} { set TX($net) [list $x $x] }
    lassign $TX($net) lo hi
    set TX($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}
# drops for a device's terminals: s, d on their buses, g on the gate strap (bottom or top end)
proc mdrop {dev term net dx {gend b}} {
    set x0 [mget $dev x0]
    switch $term {
        s { drop $net [expr {$x0 + $dx}] [lindex [mget $dev s] 0] }
        d { drop $net [expr {$x0 + $dx}] [lindex [mget $dev d] 0] }
        g { drop $net [mget $dev gx] [mget $dev g$gend] m1 }
    }
}
# a diode-connected device: its gate strap joined to its drain bus on met2
# (the via1 sits on the strap's top end, clear of the columns; returns that point)
proc diode {dev} {
    set gx [mget $dev gx]; set yv [expr {[mget $dev gto] - 0.25}]
    set yb [expr {[mget $dev y1] - 0.95}]
    V via1 $gx $yv
    if {$gx < [mget $dev x0]} { R metal2 [expr {$gx-0.24}] $yb [mget $dev x0] [expr {$yv+0.24}]
    } else { R metal2 [mget $dev x1] $yb [expr {$gx+0.24}] [expr {$yv+0.24}] }
    return [list $gx $yv]
}
# a dummy (all terminals on one rail): a met1 sheet over it, joining its columns, gate and strap
proc dummy_fill {dev y0 y1} {
    R metal1 [expr {min([mget $dev gx],[mget $dev x0]) - 0.15}] $y0 [expr {max([mget $dev gx],[mget $dev x1]) + 0.15}] $y1
}

# ================================================================= the gain array (upper row, left)
# M1 (240/0.15, 2 um fingers) as M1a + M1b, 60 fingers each, with the replica MR (6 fingers) abutted
# between them in one diffusion (their shared end columns are vss sources), so that MR's fingers lie
# as deep in the diffusion as M1's (the kit's stress terms, design review R25); M2 (480/0.15) as two
# rows of M2a + M2b, with MRC (6 + 6 fingers) in line with MR (MRC shares no net with M2, so it stays
# an island 0.31 um from M2's diffusion). Same finger width, L, both-end gate contacts and orientation
# everywhere, so the replica sees M1/M2's gradient and temperature; a dummy finger at each end of
# each row. Rows at y 207 (M1), 210.5, 214 (M2); straps on met3, a 2.4 um period of vss (M1 source),
# s1 (M1 drain to M2 source) and d (M2 drain) straps; vss rail (met4) below the array, d rail (met4)
# above it; g on a met4 strip over M1 fed from Cin on met4 and at its middle on met5; vcas on a met4
# strip over the M2 rows and a met5 strap to Ccas.
set ya 207.0; set yb 210.5; set yc 214.0
set xA 41.6; set P 0.54
set xMR  [expr {$xA + 60*$P}]
set xM1b [expr {$xMR + 6*$P}]
set xM2a [expr {$xA - 0.6}]
set xM2b [expr {$xM1b + 0.6}]
set xDL  [expr {$xA - 2.6}]
set xDR  [expr {$xM2b + 60*$P + 1.3}]
foreach {row y} [list 1 $ya 2 $yb 3 $yc] {
    mos dl$row n 2 0.15 1 $xDL $y l
}
mos m1a  n 2 0.15 60 $xA $ya l 1
mos xmr  n 2 0.15 6 $xMR $ya n 1
mos m1b  n 2 0.15 60 $xM1b $ya r 1
# the drain buses (s1 and rs) stop short of the shared vss columns
foreach {left right} {m1a xmr xmr m1b} {
    set xc [expr {[mget $left x1] - 0.115}]
    box values [expr {$xc - 0.3}]um [expr {[mget $left ym] + 0.1}]um [expr {$xc + 0.3}]um [expr {[mget $left y1] - 0.3}]um
    erase metal2
}
foreach {row y} [list 2 $yb 3 $yc] {
    mos m2a$row  n 2 0.15 60 $xM2a $y n 1
    mos mrc$row  n 2 0.15 6 $xMR $y n 1
    mos m2b$row  n 2 0.15 60 $xM2b $y r 1
    # one gate (vcas) along the row: the three devices' bars joined across the gaps
    lassign [mget m2a$row bar] b0 b1 t0 t1
    R metal1 [mget m2a$row x1] $b0 [expr {[mget m2b$row x0]+0.5}] $b1
    R metal1 [mget m2a$row x1] $t0 [expr {[mget m2b$row x0]+0.5}] $t1
}
foreach {row y} [list 1 $ya 2 $yb 3 $yc] {
    mos dr$row n 2 0.15 1 $xDR $y r
}
# the two M2 rows' gate straps joined (vcas)
R metal1 [expr {[mget m2b2 gx]-0.15}] [lindex [mget m2b2 bar] 3] [expr {[mget m2b2 gx]+0.15}] [lindex [mget m2b3 bar] 0]
# substrate tap under the array and the vss rail (met4) under that
set xa0 [expr {$xA - 3.8}]; set xa1 [expr {$xDR + 2.4}]
tap p $xa0 $xa1 206.0
# (6.6 um tall, over the channel's upper tracks: the stage's return current runs along it)
R metal4 [expr {$xa0-1.0}] 200.0 [expr {$xa1+1.0}] 206.6
VS 1 4 [expr {$xa1-0.6}] 206.3
# dummies: one met1 sheet over each end column of dummies, down to the tap
dummy_fill dl1 206.2 [lindex [mget dl3 bar] 3]
R metal1 [expr {[mget dl1 gx]-0.15}] 206.2 [expr {[mget dl1 x1]+0.15}] [lindex [mget dl3 bar] 3]
R metal1 [expr {[mget dr1 x0]-0.15}] 206.2 [expr {[mget dr1 gx]+0.15}] [lindex [mget dr3 bar] 3]
# g: M1a's and M1b's top gate bars joined on met2 over the row (MR's gate stays apart)
set gy [expr {([lindex [mget m1a bar] 2] + [lindex [mget m1a bar] 3])/2}]
set gb0 [expr {$gy-0.2}]; set gb1 [expr {[lindex [mget m2a2 bar] 0] + 0.43}]
R metal2 31.0 $gb0 [expr {[mget m1b x1]-0.2}] $gb1
foreach dev {m1a m1b} {
    for {set x [expr {[mget $dev x0] + 1.0}]} {$x < [mget $dev x1] - 0.5} {set x [expr {$x + 1.0}]} {
        V via1 $x $gy
    }
}
# and under M1's bottom gate bars: one bus for M1a, fed with the top one from the left end, one for
# M1b, fed from its right strap; MR's gate (vbr) stays between them
lassign [mget m1a bar] bb0 bb1
R metal2 31.0 $bb0 [expr {[mget xmr x0] + 0.1}] $bb1
R metal2 31.0 $bb0 33.0 $gb1
R metal2 [expr {[mget m1b x0] - 0.2}] $bb0 [expr {[mget m1b gx] + 0.24}] $bb1
V via1 [mget m1b gx] [mget m1b gb]
foreach dev {m1a m1b} {
    for {set x [expr {[mget $dev x0] + 1.0}]} {$x < [mget $dev x1] - 0.5} {set x [expr {$x + 1.0}]} {
        V via1 $x [mget $dev gb]
    }
}
# vcas: a met2 bus over the M2 rows' facing gate bars (row 2 top, row 3 bottom) and one over row
# 3's top bar, each with a via1 every 1 um (every finger is contacted at both ends, so the row 2
# bottom bar is fed through the poly and the end strap)
lassign [mget m2a2 bar] - - v0 -
lassign [mget m2a3 bar] - v1 w0 w1
set vx0 [expr {[mget m2a2 x0] + 0.1}]; set vx1 [expr {[mget m2b2 x1] + 0.3}]
R metal2 $vx0 $v0 $vx1 $v1
R metal2 $vx0 $w0 $vx1 $w1
set vy [expr {($v0 + $v1)/2}]
for {set x [expr {$vx0 + 0.4}]} {$x < $vx1 - 0.3} {set x [expr {$x + 1.0}]} {
    V via1 $x [expr {$v0 + 0.22}]
    V via1 $x [expr {$v1 - 0.22}]
    V via1 $x [expr {($w0 + $w1)/2}]
}
# d rail above the array
R metal4 [expr {$xa0-1.0}] 218.0 [expr {$xa1+1.0}] 221.0
# straps: per 2.4 um of M1/M2, vss (M1 S bus down to the rail), s1 (M1 D, M2 S buses), d (M2 D buses
# up); between two periods the g and vcas buses rise to their met4 strips (via2-via3 stacks)
set VSS_X {}
proc straps {xs xe} {
    global ya yb yc VSS_X gb0 gb1 vy
    for {set x [expr {$xs + 0.6}]} {$x + 1.6 < $xe - 0.3} {set x [expr {$x + 2.4}]} {
        set xv $x; set xs1 [expr {$x + 0.8}]; set xd [expr {$x + 1.6}]
        lappend VSS_X $xv
        # vss
        set ys [lindex [mget m1a s] 0]
        R metal3 [expr {$xv-0.23}] 203.9 [expr {$xv+0.23}] [expr {$ys+0.24}]
        V2 $xv $ys; V via3 $xv 204.7 0.32 1.4
        # s1
        set y1 [lindex [mget m1a d] 0]; set y2 [lindex [mget m2a2 s] 0]; set y3 [lindex [mget m2a3 s] 0]
        R metal3 [expr {$xs1-0.23}] [expr {$y1-0.44}] [expr {$xs1+0.23}] [expr {$y3+0.44}]
        V2 $xs1 $y1; V2 $xs1 $y2; V2 $xs1 $y3
        # d
        set y4 [lindex [mget m2a2 d] 0]; set y5 [lindex [mget m2a3 d] 0]
        R metal3 [expr {$xd-0.23}] [expr {$y4-0.44}] [expr {$xd+0.23}] 219.8
        V2 $xd $y4; V2 $xd $y5; V via3 $xd 219.5 0.32 0.8
        # g (between s1 and the next s1) and vcas (above the vss strap)
        VS 2 4 [expr {$x + 2.0}] [expr {($gb0 + $gb1)/2}] 0.68 0.68
        # g's bottom bus (under M1's bottom gate bars) up to the g strip, between two vss straps: a
        # via2 inside the 0.44 um bus, met3 up to a via3 clear of the vss rail
        set xg [expr {$x + 1.2}]; set yg [mget m1a gb]
        R via2 [expr {$xg-0.14}] [expr {$yg-0.14}] [expr {$xg+0.14}] [expr {$yg+0.14}]
        R metal3 [expr {$xg-0.23}] [expr {$yg-0.22}] [expr {$xg+0.23}] 207.76
        V via3 $xg 207.5
        VS 2 4 $xv $vy
    }
}
straps [mget m1a x0] [mget m1a x1]
straps [mget m1b x0] [mget m1b x1]
# s1 of the two halves joined on met4 across the replica column (via3 on the s1 straps)
R metal4 [expr {[mget m1a x0]+1.0}] 211.4 [expr {[mget m1b x1]-1.0}] 212.0
foreach xv $VSS_X { V via3 [expr {$xv + 0.8}] 211.7 }
# g: a met4 strip over M1 (between the vss rail and the s1 link), down from Cin on met4 at the left,
# and a met5 feed from there to the strip's middle through a via4 row
R metal4 31.4 207.0 [expr {[mget m1b x1]-0.5}] 211.0
R metal4 31.4 207.0 35.4 222.4
set xgm [expr {([mget m1a x0] + [mget m1b x1])/2}]
R metal5 31.4 205.4 [expr {$xgm + 6.0}] 211.0
for {set x 32.4} {$x < 35.0} {set x [expr {$x + 2.0}]} { V via4 $x 209.0 1.18 1.18 }
for {set x [expr {$xgm - 5.0}]} {$x < $xgm + 5.5} {set x [expr {$x + 2.0}]} { V via4 $x 209.0 1.18 1.18 }
# vcas: a met4 strip over the M2 rows (between the s1 link and the d rail), a met5 sheet over it
# with a via4 every 3 um, and the met5 strap on to Ccas's signal bar (about 330 um, 4.8 um wide over
# the array and 16.8 um beyond it; design review R23: the single 0.5 um track left tens of ohms
# between M2's gates and their decoupling)
set vm0 [expr {[mget m2a2 x0] - 0.2}]; set vm1 [expr {[mget m2b2 x1] + 0.2}]
R metal4 $vm0 212.4 $vm1 217.6
R metal5 $vm0 212.6 441.0 217.4
for {set x [expr {$vm0 + 1.0}]} {$x < $vm1 - 0.8} {set x [expr {$x + 3.0}]} { V via4 $x 215.0 1.18 1.18 }
R metal5 [expr {$xa1 + 1.0}] 206.0 441.0 222.8
R metal5 431.5 206.0 441.0 226.0
# the replica column: MR source to vss, rs (MR D to MRC S), r (MRC D) down to the channel
set xm [mget xmr x0]
set ys [lindex [mget xmr s] 0]
R metal3 [expr {$xm+0.37}] 204.6 [expr {$xm+0.83}] [expr {$ys+0.24}]
V2 [expr {$xm+0.6}] $ys; V via3 [expr {$xm+0.6}] 205.0
set y1 [lindex [mget xmr d] 0]; set y2 [lindex [mget mrc2 s] 0]; set y3 [lindex [mget mrc3 s] 0]
R metal3 [expr {$xm+1.17}] [expr {$y1-0.44}] [expr {$xm+1.63}] [expr {$y3+0.44}]
foreach y [list $y1 $y2 $y3] { V2 [expr {$xm+1.4}] $y }
V via2 [expr {$xm+3.05}] [lindex [mget mrc2 d] 0]
drop r [expr {$xm+3.05}] [lindex [mget mrc3 d] 0]
# MR's gate (vbr), the M2 rows' gate (vcas) and M1's gate (g)
# (MR's gate drops between the rs strap and the r drop, clear of the lower row's drops)
drop vbr [expr {$xm+2.15}] [expr {[mget xmr gb] - 0.15}] m1
drop vcas [mget m2b2 gx] 210.45 m1
# the array's vss rail down to the vss track
drop vss [expr {$xa0+2.0}] 205.0 m3
V via3 [expr {$xa0+2.0}] 205.0

# ================================================================= Rq, Cin, Cout (the RF ports)
# Rq (243 ohm, 5.73 x 3) standing left of the array: top end g, bottom end vb
lassign [resy xrq 5.73 3 30.5 203.4] rqb rqt
V via1 [lindex $rqt 0] [lindex $rqt 1] 1.0 1.0
drop vb [lindex $rqb 0] [lindex $rqb 1] m1
# g: Rq's top to M1a's gate strap on met3
VS 1 3 [lindex $rqt 0] [expr {[lindex $rqt 1]+0.3}]
set ygv [expr {[mget m1a gb] - 0.15}]
VS 1 3 [mget m1a gx] $ygv
R metal3 [lindex $rqt 0] [expr {$ygv-0.24}] [mget m1a gx] [expr {$ygv+0.24}]
R metal3 [expr {[lindex $rqt 0]-0.24}] [expr {$ygv-0.24}] [expr {[lindex $rqt 0]+0.24}] [expr {[lindex $rqt 1]+0.54}]
# Cin (0.81 pF, 20 x 20): top plate g, bottom plate rfin, at the left edge
set cin [mim1 cin 20 12.0 224.0]
# (the RF input path: a 2 um met1 line, via arrays of 1.6 x 1.6 um, and a via1 array from Rq's top
# end onto the g bus, so no single cut sits in it)
R metal1 32.4 [lindex $rqt 1] 34.4 222.5
VS 1 4 33.4 221.5 1.6 1.6
R metal4 18.0 220.6 34.3 222.4
R metal4 18.0 220.6 26.0 224.8
V via1 33.6 [expr {([lindex [mget m1a bar] 2] + 210.45)/2}] 4.6 0.5
R metal3 0.0 232.0 12.4 236.0
# Cout (3.15 pF, two 27.9 x 27.9 units): top plates d, bottom plates rfout
mim1 cout1 27.9 42.0 224.0
mim1 cout2 27.9 72.2 224.0
R metal3 70.0 224.0 72.3 252.3
R metal4 45.0 220.5 68.0 224.8
R metal4 75.0 220.5 98.0 224.8
# Rsn (100 ohm, 5.73 x 0.67) and Csn (0.21 pF, 10 x 10): the output damping branch above Cout1,
# d from Cout1's top plate on met4, dsn on met4 into Csn's top plate, Csn's bottom plate to the vss
# strap (met3) below it
lassign [resy xrsn 5.73 0.67 62.0 263.0] snb snt
R metal4 62.5 251.5 67.2 264.5
VS 1 4 [lindex $snb 0] [lindex $snb 1]
VS 1 4 [lindex $snt 0] [lindex $snt 1]
R metal4 [expr {[lindex $snt 0]-0.79}] [expr {[lindex $snt 1]-0.75}] 71.0 [expr {[lindex $snt 1]+0.75}]
mim1 csn 10 70.0 263.0
R metal4 81.1 258.5 82.1 263.5
V via3 81.6 259.0 0.6 0.6
# rfout: from Cout's bottom-plate contact strip up and along the top edge to the right edge
# (met4 5 um wide along the top, clear of the stacks' vss pads at y 327.6, with met5 over it and a
# via4 every 10 um, and 4.8 um wide up from Cout: an RC extraction gave some 15 ohm in the 2 um and
# 1 um lines, 0.46 dB of S21)
R metal4 101.2 240.0 106.0 333.0
R metal4 101.2 328.0 536.0 333.0
R metal5 101.2 240.0 106.0 333.0
R metal5 101.2 330.0 536.0 333.0
for {set y 245.0} {$y < 330.0} {set y [expr {$y + 10.0}]} { V via4 103.6 $y 1.18 1.18 }
for {set x 110.0} {$x < 534.0} {set x [expr {$x + 10.0}]} { V via4 $x 331.5 1.18 1.18 }

# ================================================================= upper row: natives, PMOS, Rd
set yu 205.5
# (the gain array grew by 5 um with its 0.54 um finger pitch: the row right of it moves by dU)
if {![info exists dU]} { set dU 5.0 }
# natives (nfet_03v3_nvt, L 0.5, 10 um fingers): MD, MF, MFb, MFC, MFCb (20 fingers each, 200 um,
# the follower's bias doubled against the switch-on wind-up) in one row, one thick-oxide native
# region, its own MV substrate tap below; each device 17.1 um on (15.8 um of fingers, 1.3 um apart)
mos xmd   nat 8  0.5 1  [expr {113.0+$dU}] $yu r
lassign [diode xmd] xv yv
mos xmf   nat 10 0.5 20 [expr {115.6+$dU}] $yu l
mos xmfb  nat 10 0.5 20 [expr {132.7+$dU}] $yu l
mos xmfc  nat 10 0.5 20 [expr {149.8+$dU}] $yu l
mos xmfcb nat 10 0.5 20 [expr {166.9+$dU}] $yu l
# (the PMOS row right of the natives moves by dN, the natives' growth)
set dN 31.6
tap mvp [expr {112.5+$dU}] [expr {152.0+$dU+$dN}] 203.8
# (MD's source joins MF's source bus on met2; the drops' offsets keep clear of the lower row's)
R metal2 [mget xmd x1] [expr {$yu + 0.44}] [mget xmf x0] [expr {$yu + 1.0}]
drop vd $xv $yv
foreach {dev ds dd} {xmf 2.0 2.85 xmfb 0.55 1.4} { mdrop $dev g r 0 bo; mdrop $dev s vbf $ds; mdrop $dev d m $dd }
foreach {dev ds dd} {xmfc 7.0 7.85 xmfcb 0.55 6.87} { mdrop $dev g vfc 0 bo; mdrop $dev s m $ds; mdrop $dev d x $dd }
# the native tap joins the array's vss rail on met1 (no LV tap inside the native region)
R metal1 [expr {$xa1+0.5}] 203.95 [expr {112.8+$dU}] 204.25
VS 1 4 [expr {$xa1+0.7}] 204.1
# PMOS mirror (L 1, 10 um fingers): MP1 (Ir), MP3 (vcas), MP0 (the diode), MP4 (vfc) interdigitated
# in one row with a dummy at each end; MP2 (L 0.5, 7 um fingers, 48 of them) in the same well with
# its dummies; MP3 (24 fingers) as two halves of 12
set x [expr {156.0+$dU+$dN}]
set PROW {dpl 1 - mp1a 12 r mp3a 12 vcas mp0a 2 pg mp1b 13 r mp0b 3 pg mp3b 12 vcas mp1c 12 r mp4 1 vfc dpr 1 -}
foreach {dev nf dn} $PROW {
    set x [mos x$dev p 10 1 $nf $x $yu l]
    set x [expr {$x + 0.56}]
}
set x [expr {$x + 0.6}]
foreach {dev nf dn} {dp2l 1 - mp2 48 x dp2r 1 -} {
    set x [mos x$dev p 7 0.5 $nf $x $yu l]
    set x [expr {$x + 0.56}]
}
set xpe $x
R nwell [expr {154.9+$dU+$dN}] 205.0 [expr {$xpe + 0.6}] 218.2
tap n [expr {156.0+$dU+$dN}] [expr {$xpe - 0.3}] 216.9
foreach {dev nf dn} [concat $PROW {dp2l 1 - mp2 48 x dp2r 1 -}] {
    if {$dn eq "-"} {
        # dummy: all on vdd, its met1 joined up to the n-well tap
        R metal1 [expr {[mget x$dev gx]-0.15}] [lindex [mget x$dev bar] 0] [expr {[mget x$dev x1]+0.15}] 217.3
        continue
    }
    mdrop x$dev s vdd 0.55
    if {$dn eq "pg"} { diode x$dev; mdrop x$dev d pg 1.4; continue }
    mdrop x$dev g pg 0 bo
    mdrop x$dev d $dn 1.4
}
VS 1 2 [expr {$xpe - 0.8}] 217.2
drop vdd [expr {$xpe - 0.8}] 217.2
# Rd: 20 units of 5.73 x 1 in parallel (vdamp to vdd), standing; top ends joined (vdd), bottom
# ends joined (vdamp)
set xr0 [expr {$xpe + 3.5}]
for {set k 0} {$k < 20} {incr k} { resy xrd$k 5.73 1 [expr {$xr0 + 7.2*$k}] $yu }
set xr1 [expr {$xr0 + 7.2*19 + 5.73}]
R metal1 $xr0 [expr {$yu + 4.3}] $xr1 [expr {$yu + 5.1}]
R metal1 $xr0 [expr {$yu + 0.06}] $xr1 [expr {$yu + 0.9}]
for {set k 0} {$k < 4} {incr k} {
    drop vdamp [expr {$xr0 + 1.5 + 36.0*$k}] [expr {$yu + 0.48}] m1
    drop vdd   [expr {$xr0 + 4.0 + 36.0*$k}] [expr {$yu + 4.7}] m1
}

# ================================================================= lower row: NMOS mirror, MS, MC, Mpd, MNU
set yl 176.0
# (the tap runs on under MS, MC, Mpd and MNU; the row starts at 48.5 so that its gate drops keep
# clear of MR's gate drop above it)
tap p 20.5 190.0 174.0
set x 48.5
set NROW {dnl 1 - mn2a 8 vs mn0a 2 iref mn1a 2 pg mn2b 8 vs mn5 1 q mn1b 2 pg mn0b 2 iref mn2c 8 vs dnr 1 -}
foreach {dev nf dn} $NROW {
    set x [mos x$dev n 5 2 $nf $x $yl l]
    set x [expr {$x + 0.56}]
}
foreach {dev nf dn} $NROW {
    if {$dn eq "-"} {
        R metal1 [expr {[mget x$dev gx]-0.15}] 174.1 [expr {[mget x$dev x1]+0.15}] [lindex [mget x$dev bar] 3]
        continue
    }
    mdrop x$dev s vss 0.55
    if {$dn eq "iref"} { diode x$dev; mdrop x$dev d iref 1.4; continue }
    mdrop x$dev g iref 0 to
    mdrop x$dev d $dn 1.4
}
# (MN2's 24 fingers, twice the vcas branch, move the rest of the row right by dL)
set dL 27.5
set x [expr {118.6 + $dL}]
# MS (shunt of the follower, 120/0.15 in 2 um fingers), MC (M2 replica diode), Mpd (power-down),
# MNU (vcas's switch-on pull-up from vdd, a diode)
mos xms  n 2 0.15 60 $x $yl l
mdrop xms g xg 0 to; mdrop xms s vss 2.0; mdrop xms d vb 3.0
mdrop xms s vss 13.0; mdrop xms d vb 14.0
mos xmc  n 2 0.15 8 [expr {[mget xms x1] + 1.0}] $yl l
diode xmc
mdrop xmc s vs 0.55; mdrop xmc d vcas 1.4
mos xmpd n 2 0.15 1 [expr {[mget xmc x1] + 1.0}] $yl l
set xp1 [mget xmpd x1]
R metal2 $xp1 [expr {[lindex [mget xmpd d] 0]-0.3}] [expr {$xp1+0.9}] [expr {[lindex [mget xmpd d] 0]+0.3}]
R metal2 $xp1 [expr {[lindex [mget xmpd s] 0]-0.3}] [expr {$xp1+1.8}] [expr {[lindex [mget xmpd s] 0]+0.3}]
mdrop xmpd g q 0 to
drop r [expr {$xp1+0.6}] [lindex [mget xmpd d] 0]
drop vss [expr {$xp1+1.5}] [lindex [mget xmpd s] 0]
# MNU (4/0.5): gate and drain on vdd, source on vcas; its buses carried right to the drops as Mpd's
mos xmnu n 4 0.5 1 [expr {$xp1 + 2.8}] $yl l
diode xmnu
set xu1 [mget xmnu x1]
R metal2 $xu1 [expr {[lindex [mget xmnu d] 0]-0.3}] [expr {$xu1+0.9}] [expr {[lindex [mget xmnu d] 0]+0.3}]
R metal2 $xu1 [expr {[lindex [mget xmnu s] 0]-0.3}] [expr {$xu1+1.8}] [expr {[lindex [mget xmnu s] 0]+0.3}]
drop vdd [expr {$xu1+0.6}] [lindex [mget xmnu d] 0]
drop vcas [expr {$xu1+1.5}] [lindex [mget xmnu s] 0]
# the lower tap to the vss track
VS 1 2 37.0 174.3
drop vss 37.0 174.3

# ---- the long poly resistors, lying along x in two lines (moved right by dR with the row; 38 um
# puts their end drops clear of the PMOS row's drops above)
set ya1 176.5; set yb1 179.5; set dR 38.0
foreach {nm w l x nets} {
    xrpd 0.35 100   161.0 {q vdd}
    xrx  0.35 65    267.0 {x vdd}
} {
    lassign [resx $nm $w $l [expr {$x + $dR}] $ya1] e1 e2
    drop [lindex $nets 0] [lindex $e1 0] [lindex $e1 1] m1
    drop [lindex $nets 1] [lindex $e2 0] [lindex $e2 1] m1
}
foreach {nm w l x nets} {
    xrb  1.41 34.87 159.0 {vss vs}
    xrt  1.41 20.38 201.5 {vs vdd}
    xrls 0.35 24.3  230.5 {xg x}
    xrg  0.35 29    260.5 {xg vss}
    xrc  0.69 15.55 295.5 {vd vfc}
    xrf  1.41 3.26  317.5 {vbr vb}
} {
    lassign [resx $nm $w $l [expr {$x + $dR}] $yb1] e1 e2
    drop [lindex $nets 0] [lindex $e1 0] [lindex $e1 1] m1
    drop [lindex $nets 1] [lindex $e2 0] [lindex $e2 1] m1
}

# ================================================================= MIM stacks
# Cvb (182 pF, 50 + 50 units) and Cr (91 pF, 25 + 25) below the rows, their signal bars on top;
# Cd (65 pF, 18 + 18), Cvdd (33 pF, 9 + 9), Ccas (11 pF, 3 + 3) above, their signal bars below
stack cvb 10 5 19.5 21.0 top
stack cr   5 5 374.0 21.0 top
stack cd   6 3 130.0 245.0 bottom
stack cvdd 3 3 342.0 245.0 bottom
stack ccas 3 1 449.0 245.0 bottom
# vss: the two lower sheets joined, the three upper sheets joined, the spine from the lower sheet
# to the array's vss rail and the lower tap; the upper sheets down to the vss track
R metal3 351.0 10.0 356.0 150.0
R metal3 320.0 235.0 324.5 300.0
R metal3 427.0 235.0 431.5 300.0
R metal3 14.0 150.0 26.0 206.4
# the array's vss rail (met4) carried left over the spine, with a via3 array between them: the
# stage's 15 mA returns this way (an RC extraction found the rail joined only through the vss track)
R metal4 14.0 200.0 [expr {$xa0-1.0}] 206.6
V via3 23.5 205.1 4.0 2.4
V via3 17.0 205.1 4.0 2.4
VS 1 3 23.5 174.3
drop vss 440.0 230.0 m3
# the upper sheets also straight down to the array's vss rail at its right end (met3, 3 um), so that
# the drain loop's return through Cvdd and Cd does not run along the channel's vss strap
R metal3 112.0 203.0 115.0 231.0
V via3 113.5 204.0 2.0 1.6
# signal bars to their tracks
# (Cd's drop at x 297, between MP2's drops)
foreach {stk net x} {cvb vb 156.5 cr r 400.0 cd vdamp 297.0 cvdd vdd 330.0 ccas vcas 436.0} {
    set yb [dict get $STK($stk) yn]
    V via4 $x $yb 1.18 1.18
    V via3 $x $yb 1.0 1.0
    drop $net $x $yb m3 1.2
}
# vb (Lg's cold end at the pin) to Cvb on met5: a 10 um column from Cvb's signal bar up to the vb
# strap, via4s onto it beside the vb pin (an RC extraction gave about 0.8 dB of S21 in the 1.2 um
# drop and the strap between the pin and Cvb)
set xvb [mget xmf x0]
R metal5 [expr {$xvb - 4.0}] [expr {[dict get $STK(cvb) yn] - 0.6}] [expr {$xvb + 6.0}] 200.0
for {set x [expr {$xvb - 2.8}]} {$x < $xvb + 5.0} {set x [expr {$x + 2.5}]} { V via4 $x $TRK(vb) 1.18 1.18 }

# ================================================================= Cf, Cc, Cls at the top left
# Cf (vbr over vss, 30 x 30), Cc (vfc over vbf, 12 x 12), Cls (x over xg, 30 x 30). Their nets run
# down the left edge on met4 to the channel's first five tracks, joined on met5 at the caps.
mim1 cf 30 12.0 256.0
R metal4 9.8 269.5 12.8 272.5
R metal3 42.0 256.5 112.0 260.5
mim1 cc 12 12.0 290.0
R metal4 9.8 291.5 12.8 294.5
mim1 cls 30 30.0 290.0
R metal4 27.5 304.5 30.8 307.5
R metal4 25.1 300.0 26.7 302.1
R metal4 61.1 316.0 62.7 320.1
foreach {net xl ylink xcap} {vbr 1.0 271.0 11.0  vfc 3.0 293.0 11.0  vbf 5.0 301.0 25.9  x 7.0 306.0 28.6  xg 9.0 318.0 61.9} {
    set yt $TRK($net)
    R metal4 [expr {$xl-0.5}] [expr {$yt-0.3}] [expr {$xl+0.5}] [expr {$ylink+0.8}]
    R metal4 [expr {$xl-0.5}] [expr {$yt-0.3}] 12.8 [expr {$yt+0.3}]
    V via3 12.5 $yt; V via2 12.5 $yt
    V via4 $xl $ylink 1.18 1.18
    V via4 $xcap $ylink 1.18 1.18
    R metal5 [expr {$xl-0.8}] [expr {$ylink-0.8}] [expr {$xcap+0.8}] [expr {$ylink+0.8}]
    lassign $TX($net) lo hi
    set TX($net) [list 12.5 $hi]
}

# ================================================================= the tracks
foreach net [array names TX] {
    lassign $TX($net) lo hi
    R metal2 [expr {$lo-0.3}] [expr {$TRK($net)-0.25}] [expr {$hi+0.3}] [expr {$TRK($net)+0.25}]
}
# vb, vbf and vss also run on a 2 um met4 strap over their tracks (the follower's output and the
# gate-bias node want ohms, not tens of ohms, of wiring: a 0.5 um met2 track of 100 um is 25 ohm),
# joined to the track by via2-via3 stacks every 4 um where no drop crosses
proc strap4 {net x0 x1} {
    global TRK DROPS
    set y $TRK($net)
    R metal4 $x0 [expr {$y-1.0}] $x1 [expr {$y+1.0}]
    for {set x [expr {$x0+0.6}]} {$x < $x1-0.5} {set x [expr {$x+4.0}]} {
        # clear of the vss spine (met3, x 14-26) and of every drop that crosses the track
        set free [expr {$x < 13.2 || $x > 26.9}]
        foreach d $DROPS {
            lassign $d n2 x2 a2 b2 w2
            if {abs($x - $x2) < 0.9 + $w2/2 && $a2 < $y + 0.6 && $b2 > $y - 0.6} { set free 0; break }
        }
        if {$free} { V via2 $x $y; V via3 $x $y }
    }
}
lassign $TX(vb) lo hi;  strap4 vb  [expr {max($lo, 14.0)}] $hi
lassign $TX(vbf) lo hi; strap4 vbf 14.0 $hi
lassign $TX(vss) lo hi; strap4 vss 14.0 $hi
# the vss strap onto the vss spine (met3) through a via3 array: the follower's shunt MS returns along
# the strap, which otherwise met the array's rail through one 0.46 um drop
V via3 20.0 $TRK(vss) 10.0 1.2
# vdd: a met4 strap (2.6 um) over the upper row's vdd drops, a via3 on each, so that the PMOS
# mirror, Rd and Cvdd meet on it rather than along the 0.5 um vdd track
set vx {}
foreach d $DROPS {
    lassign $d n2 x2 a2 b2 w2
    if {$n2 eq "vdd" && $a2 < 200.8 && $b2 > 203.8} { lappend vx $x2 }
}
set vx [lsort -real $vx]
R metal4 [expr {[lindex $vx 0] - 0.5}] 201.0 [expr {[lindex $vx end] + 0.5}] 203.6
foreach x $vx { V via3 $x 202.3 }

# ================================================================= ports (in the schematic's order)
proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

pin rfin metal3 0.0 232.0 1.0 236.0
# g on the met4 leg from Cin, where it meets the strip over M1 (where Lg joins, ohms from the gates)
pin g metal4 31.6 207.2 35.2 208.2
# vb and vbf side by side at the follower (MF's sources, MS's drain), where the level above joins them
pin vb metal4 [mget xmf x0] [expr {$TRK(vb)-0.8}] [expr {[mget xmf x0]+1.0}] [expr {$TRK(vb)+0.8}]
pin vbf metal4 [mget xmf x0] [expr {$TRK(vbf)-0.8}] [expr {[mget xmf x0]+1.0}] [expr {$TRK(vbf)+0.8}]
pin d metal4 [expr {$xa0}] 219.0 [expr {$xa0+1.0}] 220.0
pin rfout metal4 535.0 331.0 536.0 333.0
set xd [lindex $TX(vdd) 1]
pin vdd metal2 [expr {$xd-0.7}] [expr {$TRK(vdd)-0.25}] [expr {$xd+0.3}] [expr {$TRK(vdd)+0.25}]
set xi [lindex $TX(iref) 0]
pin iref metal2 [expr {$xi-0.3}] [expr {$TRK(iref)-0.25}] [expr {$xi+0.7}] [expr {$TRK(iref)+0.25}]
# vss on the gain array's rail, beside M1's sources
pin vss metal4 70.0 201.0 71.0 202.0

# ================================================================= the gain array's diffusion lengths
# lod.txt: one line a MOS of the gain array with its stress (LOD) geometry as drawn, for the kit's
# BSIM4 instance parameters sa, sb, sd; the dummies have no schematic device and are left out
set f [open lod.txt w]
puts $f "# The gain array's MOS as drawn in layout/slodrive_core.tcl, generated by 'make layout': do not edit."
puts $f "# LAYOUTNAME SCHEMATIC_DEVICE (its name in the schematic) nf sa sb sd, lengths in um: sa from the first gate's outer edge to the end"
puts $f "# of its diffusion, sb the same at the last gate and the other end, sd between neighbouring gates."
puts $f "# M1a, MR and M1b lie in one diffusion (row 1); M2a, MRC and M2b each in their own (rows 2 and 3)."
puts $f "# The one-finger dummies at the row ends (every terminal on vss) have no schematic device: not listed."
set row1 [list [mget m1a dx0] [mget m1b dx1]]
foreach {dev sch} {m1a M1 xmr MR m1b M1 m2a2 M2 mrc2 MRC m2b2 M2
                   m2a3 M2 mrc3 MRC m2b3 M2} {
    if {$dev in {m1a xmr m1b}} { lassign $row1 e0 e1 } else { set e0 [mget $dev dx0]; set e1 [mget $dev dx1] }
    puts $f [format "%s %s %d %.3f %.3f %.3f" $dev $sch [mget $dev nf] \
        [expr {[mget $dev ge0] - $e0}] [expr {$e1 - [mget $dev ge1]}] [mget $dev sd]]
}
close $f

# ================================================================= write
if {[info exists CLASH]} { error "[llength $CLASH] drops would touch:\n[join $CLASH \n]" }
select top cell
puts "slodrive_core: [llength $DROPS] drops; bbox [box values]; Rd ends at x $xr1"
save slodrive_core
writeall force
gds write slodrive_core.gds
# the LEF abstract for the integrator: size, pins on their metal, every other shape as obstruction
lef write slodrive_core -hide
quit -noprompt
