# ============================================================================
# ulb_dly.tcl  layout of the dead-time delay element
# ============================================================================

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ulb_dly.tcl

drc off
snap internal
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
file mkdir build/layout
cd build/layout
cellname create ulb_dly
load ulb_dly

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cbox {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# metal1 to metal2, with the pad long in y (or in x near a rail)
proc via1 {x y {flat 0}} {
    if {$flat} {set w 0.32; set h 0.26} else {set w 0.26; set h 0.32}
    cbox metal1 $x $y $w $h
    cbox metal2 $x $y 0.26 0.32
    cbox via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    cbox metal2 $x $y 0.28 0.40
    cbox metal3 $x $y 0.40 0.40
    cbox via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    cbox metal3 $x $y 0.5 0.5
    cbox metal4 $x $y 0.46 0.46
    cbox via3 $x $y 0.32 0.32
}

# Every terminal drops a stub to the metal3 track of its net, and each track
# is painted at the end over the span of its stubs. The leg row above the
# channel uses metal4 stubs, the row below metal2, so the two never cross.
set tracks {}
proc track {net y} {
    global track_y track_lo track_hi tracks
    set track_y($net) $y
    set track_lo($net) 1e9
    set track_hi($net) -1e9
    lappend tracks $net
}

proc span {net x} {
    global track_lo track_hi
    set track_lo($net) [expr {min($track_lo($net), $x - 0.35)}]
    set track_hi($net) [expr {max($track_hi($net), $x + 0.35)}]
}

proc stub {net x y} {
    global track_y
    set ty $track_y($net)
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $ty)}] \
        [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via2 $x $ty
    span $net $x
}

proc stub4 {net x y} {
    global track_y
    set ty $track_y($net)
    via2 $x $y
    via3 $x $y
    rect metal4 [expr {$x - 0.15}] [expr {min($y, $ty)}] \
        [expr {$x + 0.15}] [expr {max($y, $ty)}]
    via3 $x $ty
    span $net $x
}

# a terminal on metal1
proc pin1 {net x y {flat 0}} {
    via1 $x $y $flat
    stub $net $x $y
}

proc pin4 {net x y} {
    via1 $x $y
    stub4 $net $x $y
}

# a standard-cell pin on local interconnect
proc pinli {net x y {flat 0}} {
    cbox mcon $x $y 0.17 0.17
    via1 $x $y $flat
    stub $net $x $y
}

# ----------------------------------------------------------------------------
# Devices from the kit's generators, one finger each
# ----------------------------------------------------------------------------

# Generator cells without guard ring have their lower-left corner at the box.
# nfet: size (l + 0.58) x (w + 0.57), source/drain metal1 at 0.145 from the
# sides from y 0.13 to 0.13 + w, gate pad centred at y w + 0.405.
# pfet: size (l + 0.94) x (w + 0.81), source/drain at 0.325 from the sides
# from y 0.31, gate pad centred at y w + 0.63.
proc fet {name type w l x y {flavour ""}} {
    global geo
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8$flavour $name w $w l $l nf 1 \
        guard 0 topc 1 botc 0 full_metal 1
    if {$type eq "nfet"} {
        set width [expr {$l + 0.58}]
        set edge 0.145
        set sdy [expr {$y + 0.13 + $w / 2.0}]
        set gy [expr {$y + $w + 0.405}]
    } else {
        set width [expr {$l + 0.94}]
        set edge 0.325
        set sdy [expr {$y + 0.31 + $w / 2.0}]
        set gy [expr {$y + $w + 0.63}]
    }
    set geo($name) [list [expr {$x + $edge}] [expr {$x + $width - $edge}] \
        [expr {$x + $width / 2.0}] $sdy $gy [expr {$x + $width}]]
    return [expr {$x + $width}]
}

# source/drain nets to the tracks, upward; short gates jog right on metal1
proc wire_up {name left right gate {jog 0}} {
    global geo
    lassign $geo($name) xl xr xg sdy gy xe
    pin1 $left $xl $sdy
    pin1 $right $xr $sdy
    if {$jog} {
        set xj [expr {$xe + 0.45}]
        rect metal1 [expr {$xg - 0.115}] [expr {$gy - 0.115}] $xj [expr {$gy + 0.115}]
        pin1 $gate $xj $gy
    } else {
        pin1 $gate $xg $gy
    }
}

proc ptap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.2}] [expr {$x2 - 0.12}] [expr {$y2 - 0.2}]
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y1 + 0.215}] [expr {$x2 - 0.3}] [expr {$y2 - 0.215}]
    rect metal1 [expr {$x1 + 0.2}] [expr {$y1 + 0.14}] [expr {$x2 - 0.2}] [expr {$y2 - 0.14}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsubdiffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.2}] [expr {$x2 - 0.12}] [expr {$y2 - 0.2}]
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y1 + 0.215}] [expr {$x2 - 0.3}] [expr {$y2 - 0.215}]
    rect metal1 [expr {$x1 + 0.2}] [expr {$y1 + 0.14}] [expr {$x2 - 0.2}] [expr {$y2 - 0.14}]
}

proc cell {type name x} {
    getcell sky130_fd_sc_hd__$type child 0 0 parent ${x}um 0
    identify $name
}

# ----------------------------------------------------------------------------
# Routing channel, one metal3 track a net
# ----------------------------------------------------------------------------

# x goes next to the leg row, alone, because its wiring adds to the delay.
set nets {x - w y1 y2 y3 y4 y5 y6 y7 VSS VDD noff enb vb sw0 sw1 sw2 sw3 sw4 sw5 sw6
          en ib b2 b3 toff run done pon pdrv runb nong block doneb sm vbm}
set ty 9.0
foreach net [lreverse $nets] {
    if {$net ne "-"} {track $net $ty}
    set ty [expr {$ty + 0.9}]
}
set row1 [expr {$ty + 1.8}]

# short tracks over the logic for the nets of the latch path
set ty 3.6
foreach net {s qb pon_l r rst noffd} {
    track $net $ty
    set ty [expr {$ty + 0.9}]
}

# ----------------------------------------------------------------------------
# Leg row: M0, seven legs and the leg diode, dummies at both ends
# ----------------------------------------------------------------------------

# The units stand turned by 90 degrees, so that the row and the x bus are as
# short as the widths allow. The legs sit in mirrored order on both sides of
# the diode, so that every leg and M0 share one centroid. Unit corner (px, py):
# drain strip at py + 3.435, source strip at py + 0.145, both from px + 0.13 to
# px + 0.93, gate pad from px + 1.09 to px + 1.32.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 unit w 0.8 l 3 nf 1 guard 0 \
    topc 1 botc 0 full_metal 1
set unitcell [instance list celldef unit]
select cell unit
delete

# M0 units on both sides of the diode, the count that re-centres the 20 mV delay
set m0_units 4

# d dummy, 0 M0, 1 to 7 the legs, b and c the upper and lower diode units
set m0_left [expr {($m0_units + 1) / 2}]
set order {d 1 2 3 4 5 6 7 1 2 3 4 5 6 7 d}
lappend order {*}[lrepeat $m0_left 0] d b c c b d {*}[lrepeat [expr {$m0_units - $m0_left}] 0]
lappend order d 7 6 5 4 3 2 1 7 6 5 4 3 2 1 d
set pitch 1.9
set x0 10.0
set ytop [expr {$row1 + 3.435}]
set ybot [expr {$row1 + 0.145}]
set ygv [expr {$row1 + 1.8}]
set i 0
foreach unit $order {
    set px [expr {$x0 + $i * $pitch}]
    getcell $unitcell 90 child ll parent ${px}um [expr {$row1 + 3.58}]um
    identify u$i
    set xs [expr {$px + 0.53}]
    set xg [expr {$px + 1.205}]
    if {$unit eq "d" || $unit eq "b"} {
        rect metal1 [expr {$px + 0.93}] [expr {$row1 + 3.32}] [expr {$px + 1.32}] [expr {$row1 + 3.55}]
        rect metal1 [expr {$px + 1.09}] [expr {$row1 + 3.2}] [expr {$px + 1.32}] [expr {$row1 + 3.55}]
    }
    if {$unit eq "d"} {
        rect metal1 [expr {$px + 0.93}] [expr {$row1 + 0.03}] [expr {$px + 1.32}] [expr {$row1 + 0.26}]
        rect metal1 [expr {$px + 1.09}] [expr {$row1 + 0.03}] [expr {$px + 1.32}] [expr {$row1 + 0.4}]
    } else {
        via1 $xg $ygv
        via2 $xg $ygv
    }
    switch $unit {
        d - c   {set source VSS}
        b       {set source vbm}
        0       {set source w}
        default {set source y$unit}
    }
    via1 $xs $ybot 1
    rect metal2 [expr {$xs - 0.13}] [expr {$row1 - 0.7}] [expr {$xs + 0.13}] $ybot
    stub4 $source $xs [expr {$row1 - 0.7}]
    if {$unit in {0 1 2 3 4 5 6 7}} {
        via1 $xs $ytop 1
    }
    # the lower diode units reach vbm on metal1 beside the unit, under the x bus
    if {$unit eq "c"} {
        set xj [expr {$px - 0.315}]
        rect metal1 [expr {$xj - 0.085}] [expr {$ytop - 0.13}] [expr {$px + 0.3}] [expr {$ytop + 0.13}]
        rect metal1 [expr {$xj - 0.085}] [expr {$row1 - 0.6}] [expr {$xj + 0.085}] [expr {$ytop + 0.13}]
        via1 $xj [expr {$row1 - 0.45}]
        rect metal2 [expr {$xj - 0.13}] [expr {$row1 - 0.7}] [expr {$xj + 0.13}] [expr {$row1 - 0.45}]
        stub4 vbm $xj [expr {$row1 - 0.7}]
    }
    incr i
}
set xend [expr {$x0 + [llength $order] * $pitch}]

# x runs on metal2 over the drains and drops to its track at the left end
set xdrop [expr {$x0 - 0.6}]
rect metal2 [expr {$xdrop - 0.13}] [expr {$ytop - 0.13}] [expr {$xend - $pitch + 0.66}] [expr {$ytop + 0.13}]
stub4 x $xdrop $ytop

# gate bar on metal3, dropping to the vb track at the right end
rect metal3 [expr {$x0 + $pitch + 1.0}] [expr {$ygv - 0.2}] [expr {$xend + 1.0}] [expr {$ygv + 0.2}]
stub4 vb [expr {$xend + 0.8}] $ygv

# substrate ties above the row
set tapy [expr {$row1 + 4.1}]
ptap [expr {$x0 - 2.0}] $tapy $xend [expr {$tapy + 0.6}]
rect metal1 [expr {$x0 - 1.6}] [expr {$tapy + 0.14}] [expr {$x0 - 1.2}] [expr {$tapy + 0.3}]
pin4 VSS [expr {$x0 - 1.4}] [expr {$tapy + 0.3}]

# ----------------------------------------------------------------------------
# Logic: on-latch, its gates and the first pFET driver stages
# ----------------------------------------------------------------------------

set x 0.0
cell tapvpwrvgnd_1 tap0 $x
via1 0.23 2.72 1
stub VDD 0.23 2.72
set x 0.46
set logic {
    or3_1   XL1 {{C done 0.26 1.16} {B toff 0.73 2.21 1} {A rst 1.2 1.16} {X r 2.07 2.0}}
    nor2_1  XL3 {{B pon_l 0.26 1.2} {Y qb 0.68 0.55} {A s 1.12 1.2}}
    nor2_1  XL4 {{B qb 0.26 1.2} {Y pon_l 0.68 0.55} {A r 1.12 1.2}}
    inv_2   XD1 {{A qb 0.25 1.2} {Y pon 0.73 1.9}}
    inv_4   XD2 {{A pon 0.25 1.2} {Y pdrv 1.57 2.0}}
    nand2_1 XR1 {{B run 0.26 1.19} {Y rst 0.7 1.9} {A noff 1.11 1.2}}
    inv_1   XR2 {{A run 0.45 1.195} {Y runb 0.93 1.9}}
    inv_1   XR3 {{A noff 0.45 1.195} {Y nong 0.93 1.9}}
    inv_1   XR5 {{A nong 0.45 1.195} {Y noffd 0.93 1.9}}
    or2_1   XR4 {{B runb 0.32 1.05} {A toff 1.14 1.05} {X block 2.02 1.3}}
    nor2_1  XL5 {{B doneb 0.26 1.2} {Y done 0.68 0.55} {A nong 1.12 1.2}}
    nor2_1  XL6 {{B done 0.26 1.2} {Y doneb 0.68 0.55} {A block 1.12 1.2}}
    inv_1   XE1 {{A en 0.45 1.195} {Y enb 0.93 1.9}}
}
array set cellwidth {or3_1 2.3 nor2_1 1.38 nand2_1 1.38 inv_1 1.38 or2_1 2.3 inv_2 1.38 inv_4 2.3}
foreach {type name pins} $logic {
    cell $type $name $x
    foreach p $pins {
        lassign $p pname net px py flat
        if {$flat eq ""} {set flat 0}
        pinli $net [expr {$x + $px}] $py $flat
    }
    set x [expr {$x + $cellwidth($type)}]
}
cell tapvpwrvgnd_1 tap1 $x
via1 [expr {$x + 0.23}] 0.0 1
stub VSS [expr {$x + 0.23}] 0.0

# ----------------------------------------------------------------------------
# Leg switches, start switch, bias mirror and off-state ties
# ----------------------------------------------------------------------------

set y2 1.0

# precharge and the set-gate pFETs in one n-well, next to the logic and the x drop
set x [expr {$x + 3.0}]
set xp $x
set x [expr {[fet MPRE pfet 4 0.15 $x $y2 _hvt] + 2.4}]
wire_up MPRE VDD x noffd 1
set x [expr {[fet MSR pfet 2.5 0.15 $x $y2 _hvt] + 2.4}]
wire_up MSR VDD sm r 1
set x [expr {[fet MSX pfet 2 0.5 $x $y2 _lvt] + 2.4}]
wire_up MSX sm s x 1
rect nwell [expr {$xp - 0.6}] -0.4 $x 3.6
ntap $xp 0.0 [expr {$x - 0.4}] 0.6
rect metal1 [expr {$x - 1.0}] 0.14 [expr {$x - 0.6}] 0.7
pin1 VDD [expr {$x - 0.8}] 0.7

set x [expr {$x + 2.0}]
set nx0 [expr {$x - 1.0}]

set x [expr {[fet MTX nfet 0.42 0.15 $x $y2] + 1.6}]
wire_up MTX VSS x enb 1
set x [expr {[fet MNX nfet 4 0.5 $x $y2] + 1.6}]
wire_up MNX VSS s x 1
set x [expr {[fet MNR nfet 0.65 0.15 $x $y2] + 1.6}]
wire_up MNR s VSS r 1

# input diode: eight units in series, joined on metal1
for {set k 0} {$k < 8} {incr k} {
    set name MB1[string index ABCDEFGH $k]
    set x [expr {[fet $name nfet 1 4 $x $y2] + 1.2}]
    lassign $geo($name) xl xr xg sdy gy
    if {$k == 0} {pin1 ib $xl $sdy}
    if {$k == 7} {pin1 VSS $xr $sdy}
    if {$k > 0} {
        rect metal1 [expr {$xprev - 0.13}] [expr {$sdy - 0.13}] [expr {$xl + 0.13}] [expr {$sdy + 0.13}]
    }
    pin1 ib $xg $gy
    set xprev $xr
}
for {set k 0} {$k < 3} {incr k} {
    set x [expr {[fet MB2$k nfet 1 4 $x $y2] + 1.2}]
    if {$k % 2} {wire_up MB2$k b3 VSS ib} else {wire_up MB2$k VSS b3 ib}
}
set x [expr {[fet MB3 nfet 2 0.15 $x $y2] + 1.6}]
wire_up MB3 b3 b2 en 1
set x [expr {[fet MTB nfet 0.42 0.15 $x $y2] + 1.6}]
wire_up MTB VSS vb enb 1
for {set k 1} {$k <= 7} {incr k} {
    set x [expr {[fet MS$k nfet 2 0.15 $x $y2] + 1.6}]
    wire_up MS$k w y$k sw[expr {$k - 1}] 1
}
set x [expr {[fet MSWa nfet 5 0.15 $x $y2] + 1.6}]
wire_up MSWa VSS w noff 1
set x [expr {[fet MSWb nfet 5 0.15 $x $y2] + 1.6}]
wire_up MSWb w VSS noff 1
ptap $nx0 0.0 $x 0.6
rect metal1 [expr {$x - 0.6}] 0.14 [expr {$x - 0.2}] 0.7
pin1 VSS [expr {$x - 0.4}] 0.7

# pFET group in one n-well
set x [expr {$x + 2.0}]
set px0 $x
for {set k 0} {$k < 2} {incr k} {
    set x [expr {[fet MB4$k pfet 4 8 $x $y2] + 1.0}]
    wire_up MB4$k VDD b2 b2
}
for {set k 0} {$k < 4} {incr k} {
    set x [expr {[fet MB5$k pfet 4.4 8 $x $y2] + 1.0}]
    wire_up MB5$k VDD vb b2
}
set x [expr {[fet MTP pfet 0.42 0.15 $x $y2] + 2.4}]
wire_up MTP VDD b2 en 1
rect nwell [expr {$px0 - 0.6}] -0.4 $x 6.4
ntap $px0 0.0 [expr {$x - 0.4}] 0.6
rect metal1 [expr {$x - 1.0}] 0.14 [expr {$x - 0.6}] 0.7
pin1 VDD [expr {$x - 0.8}] 0.7
set xright $x

# ----------------------------------------------------------------------------
# Leg-bias capacitor, top plate on vb
# ----------------------------------------------------------------------------

set cx [expr {max($xright, $xend) + 4.0}]
set cy [expr {$track_y(vb) - 15.0}]
box ${cx}um ${cy}um ${cx}um ${cy}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CB1 w 30 l 30
set vby $track_y(vb)
rect metal3 [expr {$cx - 3.0}] [expr {$vby - 0.2}] [expr {$cx - 2.0}] [expr {$vby + 0.2}]
cbox via3 [expr {$cx - 2.5}] $vby 0.32 0.32
rect metal4 [expr {$cx - 2.8}] [expr {$vby - 0.3}] [expr {$cx + 2.0}] [expr {$vby + 0.3}]
set track_hi(vb) [expr {$cx - 2.0}]
set track_hi(VSS) [expr {$cx + 1.0}]

# ----------------------------------------------------------------------------
# Tracks and port labels
# ----------------------------------------------------------------------------

foreach net $tracks {
    if {$track_hi($net) < $track_lo($net)} continue
    rect metal3 $track_lo($net) [expr {$track_y($net) - 0.2}] $track_hi($net) [expr {$track_y($net) + 0.2}]
}

set ports {noff sw6 sw5 sw4 sw3 sw2 sw1 sw0 toff run en ib pon pdrv VDD VSS}
set index 1
foreach net $ports {
    set lx [expr {$track_lo($net) + 0.05}]
    set ly [expr {$track_y($net) - 0.15}]
    box ${lx}um ${ly}um [expr {$lx + 0.3}]um [expr {$ly + 0.3}]um
    label $net c metal3
    port make $index
    incr index
}

select top cell
writeall force
quit -noprompt
