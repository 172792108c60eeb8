# slodrive_hv_core: the drawn core of Slodrive HV, begun with M2's array (design review HV6: draw M2 first
# and read its d-s1 coupling before the rest is drawn).
# Magic Tcl, run by `make hv-m2-coupling` (mk/hvlayout.mk):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/slodrive_hv_core.tcl
# Every device comes from the kit's generators (sky130::*); this script places them and writes the
# straight metal and vias between them. For now it writes one cell, slodrive_hv_m2 (M2's array alone,
# with its ports labelled) and its GDS to build/hvlayout/, and extracts it (C only, cthresh 0, flat) to
# build/hvlayout/slodrive_hv_m2.spice; none is committed. M1, the replica MR/MRC abutted to the
# array, the bias and the MIMs are to be added below, in this script, into the core cell.
#
# M2 (xschem/slodrive_hv_cascode.sch): nfet_g5v0d10v5, W 1280, L 0.5, 128 fingers of 10 um, drawn as
# four groups of 32 fingers (the generator's own cells, each wholly inside the thick-oxide marker the
# generator draws around it), a vss tap column beside every group. Finger columns (li, 0.79 um pitch):
# even ones s1 (source), odd ones d (drain). The d-s1 coupling is kept down by giving the two nets
# separate thirds of the finger and separate metals:
#   lower third (y 0.5-3.5)   s1: mcon and met1 on the even columns, via1 to s1's met2 bus
#   middle third (y 3.9-6.9)  vss shield: met2 and met3 strips stitched by via2, down to every tap column
#   upper third (y 7.3-10.4)  d: mcon and met1 on the odd columns, via1, a met2 pad, via2 to d's met3 bus
# Each net's metal covers its own columns only in its own third; the two meet only as the li columns,
# the generator's, side by side (0.62 um apart). The gate (vcas) is joined on li along both ends.

drc off
snap internal
units microns
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/hvlayout"}]
file mkdir $out
cd $out

# ---------------------------------------------------------------- drawing primitives
proc R {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
proc place {gen name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$gen $name {*}$args
    select clear
}
proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}
# a vertical substrate tap column (5 V substrate diffusion) x0..x0+0.6, y0..y1, with li and met1 over it
proc tapy {x0 y0 y1} {
    set x1 [expr {$x0 + 0.6}]
    R mvpsubdiff $x0 $y0 $x1 $y1
    R mvpsubdiffcont [expr {$x0+0.215}] [expr {$y0+0.12}] [expr {$x1-0.215}] [expr {$y1-0.12}]
    R locali [expr {$x0+0.135}] [expr {$y0+0.04}] [expr {$x1-0.135}] [expr {$y1-0.04}]
    R viali [expr {$x0+0.215}] [expr {$y0+0.2}] [expr {$x1-0.215}] [expr {$y1-0.2}]
    R metal1 [expr {$x0+0.15}] [expr {$y0+0.1}] [expr {$x1-0.15}] [expr {$y1-0.1}]
}

# ================================================================= M2's array (cell slodrive_hv_m2)
# Generator geometry (nfet_g5v0d10v5, w 10, l 0.5, guard 0, no vias): diffusion x 0..nf*0.79+0.29,
# y 0.44..10.44; li columns 0.17 wide centred at 0.145 + k*0.79, y 0.42..10.46; a li gate pad on each
# poly head at y 0.08..0.25 and 10.63..10.8; its thick-oxide marker 0.185 um outside the diffusion.
proc m2array {cell ngrp nfg} {
    load $cell -force
    select top cell
    erase *
    set P 0.79
    set wg [expr {$nfg*$P + 0.29}]
    # a tap column 1.3 um from each group's diffusion (the markers of device and tap keep apart)
    set gap 3.2
    set ylo 0.5; set yl1 3.5; set ym0 3.9; set ym1 6.9; set yu0 7.3; set yhi 10.4
    set xs [list]
    for {set g 0} {$g < $ngrp} {incr g} {
        set X [expr {$g*($wg + $gap)}]
        lappend xs $X
        place sky130_fd_pr__nfet_g5v0d10v5 m2g$g $X 0 w 10 l 0.5 nf $nfg guard 0 viasrc 0 viadrn 0 viagate 0
        for {set k 0} {$k <= $nfg} {incr k} {
            set cx [expr {$X + 0.145 + $k*$P}]
            if {$k % 2 == 0} {
                # s1: lower third, met1 and via1 to the met2 bus
                R mcon [expr {$cx-0.085}] [expr {$ylo+0.06}] [expr {$cx+0.085}] [expr {$yl1-0.06}]
                R metal1 [expr {$cx-0.16}] $ylo [expr {$cx+0.16}] $yl1
                R via1 [expr {$cx-0.13}] [expr {$ylo+0.06}] [expr {$cx+0.13}] [expr {$yl1-0.06}]
            } else {
                # d: upper third, met1, via1, a met2 pad, via2 to the met3 bus
                R mcon [expr {$cx-0.085}] [expr {$yu0+0.06}] [expr {$cx+0.085}] [expr {$yhi-0.06}]
                R metal1 [expr {$cx-0.16}] $yu0 [expr {$cx+0.16}] $yhi
                R via1 [expr {$cx-0.13}] [expr {$yu0+0.06}] [expr {$cx+0.13}] [expr {$yhi-0.06}]
                R metal2 [expr {$cx-0.2}] $yu0 [expr {$cx+0.2}] $yhi
                R via2 [expr {$cx-0.14}] [expr {$yu0+0.1}] [expr {$cx+0.14}] [expr {$yhi-0.1}]
            }
        }
        # vcas: the gate pads joined on li along both ends of the group
        R locali [expr {$X + 0.29}] 0.08 [expr {$X + $wg - 0.29}] 0.25
        R locali [expr {$X + 0.29}] 10.63 [expr {$X + $wg - 0.29}] 10.8
    }
    set xa [expr {-$gap/2 - 0.3}]
    set xb [expr {($ngrp-1)*($wg + $gap) + $wg + $gap/2 + 0.3}]
    # tap columns: one left of each group and one after the last, all vss
    set taps [list]
    for {set g 0} {$g <= $ngrp} {incr g} {
        set tx [expr {$g*($wg + $gap) - $gap/2 - 0.3}]
        tapy $tx 0.44 10.44
        lappend taps [expr {$tx + 0.3}]
    }
    # vcas joined across the gaps on li (clear of the taps' li, which stops 0.19 um short of it)
    R locali [expr {[lindex $xs 0] + 0.29}] 0.08 [expr {[lindex $xs end] + $wg - 0.29}] 0.25
    R locali [expr {[lindex $xs 0] + 0.29}] 10.63 [expr {[lindex $xs end] + $wg - 0.29}] 10.8
    # the straps along the whole array: s1 (met2), the vss shield (met2 and met3), d (met3)
    R metal2 $xa $ylo $xb $yl1
    R metal2 $xa $ym0 $xb $ym1
    R metal3 $xa $ym0 $xb $ym1
    R via2 [expr {$xa+0.1}] [expr {$ym0+0.1}] [expr {$xb-0.1}] [expr {$ym1-0.1}]
    R metal3 $xa $yu0 $xb $yhi
    # the shield down to every tap column (via1 in the middle third)
    foreach tx $taps {
        R via1 [expr {$tx-0.13}] [expr {$ym0+0.06}] [expr {$tx+0.13}] [expr {$ym1-0.06}]
    }
    # ports on metal: d (met3), s1 (met2), vss (met2 shield), vcas (met1 over the li gate bar, left end)
    set gx [expr {[lindex $xs 0] + 0.6}]
    R mcon [expr {$gx-0.085}] 0.08 [expr {$gx+0.085}] 0.25
    R metal1 [expr {$gx-0.3}] 0.02 [expr {$gx+0.3}] 0.31
    pin d metal3 [expr {$xb-1}] $yu0 $xb $yhi
    pin s1 metal2 [expr {$xb-1}] $ylo $xb $yl1
    pin vss metal2 [expr {$xb-1}] $ym0 $xb $ym1
    pin vcas metal1 [expr {$gx-0.3}] 0.02 [expr {$gx+0.3}] 0.31
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    puts "$cell: [format %.2f [expr {$bx1-$bx0}]] x [format %.2f [expr {$by1-$by0}]] um, $ngrp groups of $nfg fingers"
    save $cell
}

m2array slodrive_hv_m2 4 32

# ---------------------------------------------------------------- extraction, C only
# Flat (hierarchy off), so that coupling drawn inside the device cells lands on the ports' names.
load slodrive_hv_m2
select top cell
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o slodrive_hv_m2.spice
puts "slodrive_hv_m2: extracted to $out/slodrive_hv_m2.spice"
# the array's GDS, for KLayout's DRC (build output, never committed); written after the extraction, as a
# GDS write before it left ext2spice with no device of the generator's cells
gds write slodrive_hv_m2
# Magic's DRC on the array, style drc(full): the errors of the whole hierarchy (drc count total, which
# prints nothing where there are none) and each rule broken in the top cell with its error count
drc on
drc style drc(full)
select top cell
drc check
drc catchup
set n [drc count total]
puts "slodrive_hv_m2: DRC errors (drc count total): [expr {$n eq "" ? 0 : $n}]"
foreach {why boxes} [drc listall why] { puts "slodrive_hv_m2: DRC rule $why: [llength $boxes]" }
quit -noprompt
