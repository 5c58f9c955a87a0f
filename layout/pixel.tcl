drc off
locking disable
load pixel -silent
select top cell
snap user

# FLOORPLAN
# um from the cell's lower left corner
set pitch 40.0
set axis 20.0                 ;# N wiring is the P wiring mirrored about x = axis ...
set dy 0.88                   ;# ... and raised by two band lines

# steering channel, met2, bottom to top
set channel_y0 6.75
set channel_step 0.36
set channel_lines {VSS RSTR SDUMP SN8 SN7 SN6 SN5 SN4 SN3 SN2 SN1 SN0
                   SP8 SP7 SP6 SP5 SP4 SP3 SP2 SP1 SP0 SEL VDD VDI}

# steering row: device origins, P row at row_y, N row at row_y + dy
set row_y 17.565
set row_x {8.9 10.1 11.3 12.5 13.7 14.9 16.1 17.3 18.5}
set row_p {6 7 8 3 4 5 0 1 2}   ;# steering index k of the P device at each place

# capacitor 2x2, mirrored about the axis: CP at upper west and lower east
set cap_w 7.43                 ;# two units and the node's wiring make 320 fF
set cap_box {9.61 20.76 30.39 39.75}  ;# footprint of the 2x2
set drop_tl 8.2                ;# CP drop from the upper west unit, on up as the CP spine
set drop_br 32.5               ;# CP drop from the lower east unit
set strap_tl 32.6              ;# heights of the top-plate straps of the P units
set strap_br 22.2

# P verticals in the west corridor, met3 between VSS shields
set col_shield {0.35 1.75 3.15}
set col_a 1.05                 ;# DP1 from the north edge, CP from the south edge
set col_b 2.45                 ;# CP from the north edge, DP7 from the south edge

# met4 lines of the west corridor; the east corridor has COLN, VDD and DUMP
# at the mirrored places of COLP, VDD and RSTC
set line_colp 3.95
set line_vdd 4.65
set line_rstc 5.35

# destination band, met2 under the lower capacitor row: shields on even lines
set band_y0 20.95
set band_step 0.44
set band_lines 25

# ---------------------------------------------------------------- HELPERS

proc um {v} { return "${v}um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A via with its metal pads, centred on (x, y). The lower pad is long in y
# and the upper one long in x, for a vertical wire landing on a horizontal one;
# "turned" swaps them.
proc via {kind x y {turned 0}} {
    switch $kind {
        mcon { set cut {viali 0.085 0.085}; set lower {li 0.085 0.085};     set upper {metal1 0.145 0.145} }
        v1   { set cut {via1 0.13 0.13};    set lower {metal1 0.13 0.16};   set upper {metal2 0.16 0.13} }
        v2   { set cut {via2 0.14 0.14};    set lower {metal2 0.185 0.14};  set upper {metal3 0.165 0.185} }
        v3   { set cut {via3 0.16 0.16};    set lower {metal3 0.19 0.32};   set upper {metal4 0.19 0.19} }
    }
    foreach pad [list $lower $upper $cut] {
        lassign $pad layer hx hy
        if {$turned} { lassign [list $hy $hx] hx hy }
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

proc place {def orient x y name} {
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# mirror of a P coordinate into the N half
proc mx {x} { global pitch; return [expr {$pitch - $x}] }

# steering index of the N image of a P device: west and east swap
proc image_k {k} { return [expr {$k % 3 == 1 ? $k : ($k % 3 == 0 ? $k + 2 : $k - 2)}] }

proc channel_y {name} {
    global channel_y0 channel_step channel_lines
    return [expr {$channel_y0 + $channel_step * [lsearch -exact $channel_lines $name]}]
}

proc band_y {line} {
    global band_y0 band_step
    return [expr {$band_y0 + $band_step * $line}]
}

proc rect_pn {layer x1 y1 x2 y2} {
    global dy
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mx $x2] [expr {$y1 + $dy}] [mx $x1] [expr {$y2 + $dy}]
}
proc via_pn {kind x y {turned 0}} {
    global dy
    via $kind $x $y $turned
    via $kind [mx $x] [expr {$y + $dy}] $turned
}
proc place_pn {def x y name_p name_n} {
    global dy
    place $def 0 $x $y $name_p
    place $def h [mx $x] [expr {$y + $dy}] $name_n
}
# a stack of vias from met1 up to met4
proc stack_pn {x y {top 4}} {
    via_pn v1 $x $y 1
    via_pn v2 $x $y
    if {$top == 4} { via_pn v3 $x $y }
}

# ---------------------------------------------------------------- DEVICES

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 steer w 0.42 l 4 nf 1 m 1 \
    guard 0 topc 1 botc 0 viasrc 0
set steer [instance list celldef steer]
delete

# Steering devices turned so that node D is at the bottom (li only), the
# destination drain at the top (met1) and the gate contact on the side.
# P devices have the gate on the east, their N images on the west.
foreach x $row_x k $row_p {
    place $steer 90 $x $row_y sp$k
    place $steer 90h [mx $x] [expr {$row_y + $dy}] sn[image_k $k]
}

# ---------------------------------------------------------------- CHANNEL

foreach name $channel_lines {
    set y [channel_y $name]
    rect metal2 0 [expr {$y - 0.07}] $pitch [expr {$y + 0.07}]
}

# ---------------------------------------------------------------- NODE D

# One li strap under the sources of each row. The DI device sits on the
# axis between the rows, its drain on the P strap and a step up to the N one.
set d_low [expr {$row_y - 2.40}]
set d_high [expr {$row_y - 2.23}]
rect li [expr {[lindex $row_x 0] - 0.385}] $d_low [expr {$axis + 0.675}] $d_high
rect li [expr {$axis + 0.5}] $d_low [expr {$axis + 0.675}] [expr {$d_high + $dy}]
rect li [expr {$axis + 0.5}] [expr {$d_low + $dy}] [expr {[mx [lindex $row_x 0]] + 1.585}] [expr {$d_high + $dy}]

# A li guard on VDD runs along each strap, on the channel side, so that node
# D does not see the far steering lines, which would couple unequally to the
# P and N halves: the P lines lie nearer the straps.
set guard_y [expr {$d_low - 0.5 - 0.085}]
set guard_x1 [expr {[lindex $row_x 0] + 0.6}]
rect_pn li $guard_x1 [expr {$guard_y - 0.085}] [expr {$axis - 1.0}] [expr {$guard_y + 0.085}]
via_pn mcon [expr {$guard_x1 + 0.4}] $guard_y
foreach {x y} [list [expr {$guard_x1 + 0.4}] $guard_y [mx [expr {$guard_x1 + 0.4}]] [expr {$guard_y + $dy}]] {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] [channel_y VDD]
    via v1 $x [channel_y VDD]
}

# ---------------------------------------------------------------- GATE STUBS

foreach x $row_x k $row_p {
    set n [image_k $k]
    set yp [channel_y SP$k]
    rect metal1 [expr {$x + 0.215}] [expr {$yp - 0.13}] [expr {$x + 0.445}] [expr {$row_y - 1.9}]
    via v1 [expr {$x + 0.33}] $yp
    set yn [channel_y SN$n]
    set xn [mx $x]
    rect metal1 [expr {$xn - 0.445}] [expr {$yn - 0.13}] [expr {$xn - 0.215}] [expr {$row_y + $dy - 1.9}]
    via v1 [expr {$xn - 0.33}] $yn
}

# ---------------------------------------------------------------- BAND

# Every P shape below has an N image: mirrored about the axis and raised by
# dy, which is two band lines. The band keeps a VSS shield between any two
# destination tracks.
proc band_seg {x1 x2 line} {
    global dy
    foreach {a b y} [list $x1 $x2 [band_y $line] [mx $x2] [mx $x1] [expr {[band_y $line] + $dy}]] {
        rect metal2 $a [expr {$y - 0.07}] $b [expr {$y + 0.07}]
    }
}

# destination drain of a steering device up to its track; the drain of a
# through line goes on up to the line's upper track and so changes its track
proc band_drain {x lines} {
    global row_y dy
    set xd [expr {$x - 0.155}]
    foreach {xx shift} [list $xd 0 [mx $xd] $dy] {
        set top [expr {[band_y [lindex $lines end]] + $shift}]
        rect metal1 [expr {$xx - 0.07}] [expr {$row_y + $shift + 2.0}] [expr {$xx + 0.07}] $top
        foreach line $lines {
            via v1 $xx [expr {[band_y $line] + $shift}]
        }
    }
}

# met1 shield between neighbouring drains, tied to every band shield
proc band_shield {x} {
    global row_y dy band_lines
    foreach {xx shift} [list $x 0 [mx $x] $dy] {
        rect metal1 [expr {$xx - 0.07}] [expr {[band_y -2] + $shift - 0.13}] [expr {$xx + 0.07}] [expr {[band_y [expr {$band_lines - 1}]] + $shift}]
        for {set line 0} {$line < $band_lines} {incr line 2} {
            via v1 $xx [expr {[band_y $line] + $shift}]
        }
    }
}

for {set line 0} {$line < $band_lines} {incr line 2} {
    set y [band_y $line]
    rect metal2 0 [expr {$y - 0.07}] $pitch [expr {$y + 0.07}]
}
# The N row sits dy higher, just under the lowest shield. A shield over the
# P row gives the P drains the same neighbourhood.
set y [band_y -2]
rect metal2 [expr {[lindex $row_x 0] - 0.6}] [expr {$y - 0.07}] [expr {$axis - 0.3}] [expr {$y + 0.07}]
foreach x [lrange $row_x 0 end-1] {
    via v1 [expr {$x + 0.445}] $y
}

# P tracks, top to bottom s1 to s6: west net | east net
#   s1 DP1 | DP2    s2 CP  | DP5    s3 DP7 | DP8
#   s4 DP0 | DP1    s5 DP3 | CP     s6 DP6 | DP7
# The through nets change track on the drains of SP1, SP4 and SP7.
array set slot {1 21 2 17 3 13 4 9 5 5 6 1}
proc drain_x {k} {
    global row_x row_p
    return [expr {[lindex $row_x [lsearch -exact $row_p $k]] - 0.155}]
}
foreach {s west east ends starts} {1 DP1 DP2 1 2  2 CP DP5 4 5  3 DP7 DP8 7 8
                                   4 DP0 DP1 0 1  5 DP3 CP 3 4  6 DP6 DP7 6 7} {
    band_seg 0 [expr {[drain_x $ends] + 0.16}] $slot($s)
    band_seg [expr {[drain_x $starts] - 0.16}] $pitch $slot($s)
}

foreach x $row_x k $row_p {
    band_drain $x [dict get {0 9 1 {9 21} 2 21 3 5 4 {5 17} 5 17 6 1 7 {1 13} 8 13} $k]
}
foreach x [lrange $row_x 0 end-1] {
    band_shield [expr {$x + 0.445}]
}

# ---------------------------------------------------------------- CAPACITORS

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w $cap_w l $cap_w nx 1 ny 1 ccov 20
set unit [instance list celldef unit]
delete

# Each unit sits in its own corner of the footprint, so the 2x2 keeps its
# centroid whatever the unit size. The generator centres the bottom plate on
# the origin and makes it cap_w + 1.86 wide (contact column on the axis side)
# and cap_w + 0.4 high. The top plate and its contact strip are centred
# 0.73 um from the origin towards the outer edge.
lassign $cap_box box_x1 box_y1 box_x2 box_y2
set plate_w [expr {$cap_w + 1.86}]
set plate_h [expr {$cap_w + 0.4}]
set cap_x [list [expr {$box_x1 + $plate_w / 2}] [expr {$box_x2 - $plate_w / 2}]]
set cap_y [list [expr {$box_y1 + $plate_h / 2}] [expr {$box_y2 - $plate_h / 2}]]
place $unit 0 [lindex $cap_x 0] [lindex $cap_y 1] c_tl
place $unit h [lindex $cap_x 1] [lindex $cap_y 1] c_tr
place $unit 0 [lindex $cap_x 0] [lindex $cap_y 0] c_bl
place $unit h [lindex $cap_x 1] [lindex $cap_y 0] c_br

# One VSS sheet on met3 fills the footprint and joins the bottom plates, so
# the band below keeps its shield whatever the unit size. It is tied to the
# band shields on the axis.
rect metal3 $box_x1 $box_y1 $box_x2 $box_y2
for {set line 0} {$line < $band_lines} {incr line 2} {
    via v2 $axis [band_y $line]
}

# top-plate straps (met4) and drops (met3) to the band, P and their N images
proc cap_drop {x_plate x_drop y_strap line} {
    global dy
    foreach {xp xd y yt} [list $x_plate $x_drop $y_strap [band_y $line] \
                               [mx $x_plate] [mx $x_drop] [expr {$y_strap + $dy}] [expr {[band_y $line] + $dy}]] {
        set x1 [expr {min($xp, $xd)}]
        set x2 [expr {max($xp, $xd)}]
        rect metal4 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        via v3 $xd $y
        rect metal3 [expr {$xd - 0.19}] [expr {min($yt, $y)}] [expr {$xd + 0.19}] [expr {max($yt, $y)}]
        via v2 $xd $yt
    }
}
cap_drop [expr {[lindex $cap_x 0] - 0.73}] $drop_tl $strap_tl $slot(2)
cap_drop [expr {[lindex $cap_x 1] + 0.73}] $drop_br $strap_br $slot(5)

# ---------------------------------------------------------------- VERTICALS

# A vertical leaves the north or south edge and stops on its track. The N
# image of a vertical keeps its length but is clipped to the cell, so its
# south part starts at the edge and its north part ends dy short of it.
proc vertical {x y1 y2 line} {
    global dy pitch
    foreach {xx shift} [list $x 0 [mx $x] $dy] {
        set a [expr {max(0.0, $y1 + $shift)}]
        set b [expr {min($pitch, $y2 + $shift)}]
        if {$y1 == 0} { set a 0 }
        if {$y2 == $pitch} { set b $pitch }
        rect metal3 [expr {$xx - 0.15}] $a [expr {$xx + 0.15}] $b
        via v2 $xx [expr {[band_y $line] + $shift}]
    }
}
vertical $col_a [band_y $slot(1)] $pitch $slot(1)
vertical $col_a 0 [band_y $slot(2)] $slot(2)
vertical $col_b [band_y $slot(2)] $pitch $slot(2)
vertical $col_b 0 [band_y $slot(3)] $slot(3)

foreach x $col_shield {
    foreach xx [list $x [mx $x]] {
        rect metal3 [expr {$xx - 0.15}] 0 [expr {$xx + 0.15}] $pitch
        via v2 $xx [channel_y VSS]
        for {set line 0} {$line < $band_lines} {incr line 2} {
            via v2 $xx [band_y $line]
        }
    }
}

# ---------------------------------------------------------------- READ AND RESET

# The devices on CP (follower gate, reset drain) sit by the upper west unit,
# their images on CN by the upper east unit, and the select switches lower
# down the corridors.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 follower w 1 l 0.5 nf 1 m 1 guard 1
set follower [instance list celldef follower]
delete
magic::gencell sky130::sky130_fd_pr__pfet_01v8_hvt reset w 0.42 l 1 nf 1 m 1 guard 1
set reset [instance list celldef reset]
delete
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt select w 4 l 0.15 nf 1 m 1 guard 0 topc 0 botc 1
set select [instance list celldef select]
delete

set follower_at {7.4 34.0}
set reset_at {7.6 37.3}
set select_at {6.6 17.7}
set x_fp 6.27                  ;# follower source down to the select switch, met1

place_pn $follower {*}$follower_at m25 m27
place_pn $reset {*}$reset_at m22 m24
place_pn $select {*}$select_at m26 m28

# CP spine on from the upper west strap to the reset drain
lassign $follower_at fx fy
lassign $reset_at cx cy
rect_pn metal3 [expr {$drop_tl - 0.19}] $strap_tl [expr {$drop_tl + 0.19}] [expr {$cy + 0.25}]
# follower gate
rect_pn metal1 [expr {$fx - 0.23}] [expr {$fy - 0.89}] [expr {$drop_tl + 0.13}] [expr {$fy - 0.66}]
via_pn v1 $drop_tl [expr {$fy - 0.775}] 1
via_pn v2 $drop_tl [expr {$fy - 0.775}]
# reset drain, and its source on its own guard ring
stack_pn [expr {$cx + 0.645}] $cy 3
rect_pn li [expr {$cx - 1.2}] [expr {$cy - 0.085}] [expr {$cx - 0.56}] [expr {$cy + 0.085}]

# FP from the follower source down to the select drain
lassign $select_at sx sy
rect_pn metal1 [expr {$x_fp - 0.07}] $sy [expr {$x_fp + 0.07}] [expr {$fy + 0.2}]
rect_pn metal1 [expr {$x_fp - 0.07}] [expr {$fy - 0.07}] [expr {$fx - 0.4}] [expr {$fy + 0.2}]
rect_pn metal1 [expr {$x_fp - 0.07}] [expr {$sy - 0.3}] [expr {$sx - 0.2}] [expr {$sy + 0.3}]

# VDD to the follower drain, met2 to the met4 line
proc to_line {x y line} {
    rect_pn metal2 [expr {min($x, $line)}] [expr {$y - 0.13}] [expr {max($x, $line)}] [expr {$y + 0.13}]
    via_pn v2 $line $y
    via_pn v3 $line $y
}
via_pn v1 [expr {$fx + 0.395}] [expr {$fy + 0.3}] 1
to_line [expr {$fx + 0.395}] [expr {$fy + 0.3}] $line_vdd

# select source to the column line
via_pn v1 [expr {$sx + 0.22}] [expr {$sy + 0.8}] 1
to_line [expr {$sx + 0.22}] [expr {$sy + 0.8}] $line_colp

# ---------------------------------------------------------------- CORRIDOR LINES

foreach x [list $line_colp $line_vdd $line_rstc [mx $line_colp] [mx $line_vdd] [mx $line_rstc]] {
    rect metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $pitch
}
set line_dump [mx $line_rstc]

# channel VDD line to the met4 VDD lines
foreach x [list $line_vdd [mx $line_vdd]] {
    via v2 $x [channel_y VDD]
    via v3 $x [channel_y VDD]
}

# select gates down to SEL
foreach {x y} [list $sx $sy [mx $sx] [expr {$sy + $dy}]] {
    rect metal1 [expr {$x - 0.145}] [expr {[channel_y SEL] - 0.13}] [expr {$x + 0.145}] [expr {$y - 2.16}]
    via v1 $x [channel_y SEL]
}

# ---------------------------------------------------------------- RESET DECODE

# NAND of RSTR and RSTC in the south west corner, under the channel. The
# PMOS pair shares one well over an n tap, and the NMOS stack stands above
# it, its source at the channel's VSS line. Only RB leaves the corner.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8_hvt nand_p w 0.42 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0
set nand_p [instance list celldef nand_p]
delete
magic::gencell sky130::sky130_fd_pr__nfet_01v8 nand_n w 0.42 l 1 nf 1 m 1 guard 0 topc 1 botc 0
set nand_n [instance list celldef nand_n]
delete

# diffusion centres; the generator centres the cell, not the diffusion,
# when a device has its gate contact on one side only
set px 6.55                    ;# PMOS row: RSTC at px, RSTR 1.35 east
set py 1.8
set nx [expr {$px + 0.675}]    ;# NMOS stack, on the PMOS drains
set ny_rstr 3.7
set ny_rstc 5.55
set x_rb 6.0                   ;# RB up the corridor, met3
set y_branch 39.9              ;# RB along the north edge, met1

place $nand_p 0 $px [expr {$py + 0.18}] m23
place $nand_p 0 [expr {$px + 1.35}] [expr {$py + 0.18}] m21
place $nand_n 90 [expr {$nx + 0.155}] $ny_rstr m29
place $nand_n 270 [expr {$nx - 0.155}] $ny_rstc m30

# well and n tap, tied to the met4 VDD line
set tap_y 0.9
rect nwell [expr {$px - 0.78}] [expr {$tap_y - 0.36}] [expr {$px + 2.13}] [expr {$py + 0.71}]
rect nsd [expr {$px - 0.6}] [expr {$tap_y - 0.18}] [expr {$px + 1.95}] [expr {$tap_y + 0.18}]
rect li [expr {$px - 0.56}] [expr {$tap_y - 0.085}] [expr {$px + 1.91}] [expr {$tap_y + 0.085}]
foreach x [list [expr {$px - 0.395}] [expr {$px + 1.745}]] {
    rect nsc [expr {$x - 0.085}] [expr {$tap_y - 0.085}] [expr {$x + 0.085}] [expr {$tap_y + 0.085}]
    rect li [expr {$x - 0.085}] $tap_y [expr {$x + 0.085}] $py
}
via mcon [expr {$px - 0.395}] $tap_y
via v1 [expr {$px - 0.395}] $tap_y 1
rect metal2 $line_vdd [expr {$tap_y - 0.13}] [expr {$px - 0.395}] [expr {$tap_y + 0.13}]
via v2 $line_vdd $tap_y
via v3 $line_vdd $tap_y

# PMOS drains and the NMOS stack: RB, then RX, then the source at VSS
rect li [expr {$px + 0.31}] [expr {$py - 0.23}] [expr {$px + 1.04}] [expr {$py + 0.23}]
rect li [expr {$nx - 0.085}] $py [expr {$nx + 0.085}] [expr {$ny_rstr - 0.6}]
rect li [expr {$nx - 0.23}] [expr {$ny_rstr + 0.6}] [expr {$nx + 0.23}] [expr {$ny_rstc - 0.6}]
rect metal1 [expr {$nx - 0.13}] [expr {$ny_rstc + 0.53}] [expr {$nx + 0.13}] [expr {[channel_y VSS] + 0.16}]
via v1 $nx [channel_y VSS]

# p tap beside the source
set ptap_x [expr {$nx + 0.75}]
set ptap_y [expr {$ny_rstc + 0.645}]
rect psd [expr {$ptap_x - 0.15}] [expr {$ptap_y - 0.45}] [expr {$ptap_x + 0.15}] [expr {$ptap_y + 0.25}]
rect psc [expr {$ptap_x - 0.085}] [expr {$ptap_y - 0.085}] [expr {$ptap_x + 0.085}] [expr {$ptap_y + 0.085}]
rect li $nx [expr {$ptap_y - 0.085}] [expr {$ptap_x + 0.165}] [expr {$ptap_y + 0.085}]

# RSTC gates: the PMOS one up to the NMOS one, and on by met2 to the line
rect metal1 [expr {$px - 0.115}] [expr {$py + 0.415}] [expr {$px + 0.115}] $ny_rstc
via v1 [expr {$nx - 0.485}] $ny_rstc
rect metal2 $line_rstc [expr {$ny_rstc - 0.13}] [expr {$nx - 0.485}] [expr {$ny_rstc + 0.13}]
via v2 $line_rstc $ny_rstc
via v3 $line_rstc $ny_rstc

# RSTR gates, joined east of the devices and up to the channel line
set x_rstr [expr {$px + 1.785}]
rect metal1 [expr {$px + 1.35}] [expr {$py + 0.415}] [expr {$x_rstr + 0.115}] [expr {$py + 0.645}]
rect metal1 [expr {$nx + 0.37}] [expr {$ny_rstr - 0.115}] [expr {$x_rstr + 0.115}] [expr {$ny_rstr + 0.115}]
rect metal1 [expr {$x_rstr - 0.115}] [expr {$py + 0.415}] [expr {$x_rstr + 0.115}] [expr {[channel_y RSTR] + 0.16}]
via v1 $x_rstr [channel_y RSTR]

# RB up the corridor, west of the select switch and the follower, then
# along the north edge and down to both reset gates
set y_rb [expr {$ny_rstr - 0.7}]
via v1 $nx $y_rb 1
rect metal2 $x_rb [expr {$y_rb - 0.13}] $nx [expr {$y_rb + 0.13}]
via v2 $x_rb $y_rb
rect metal3 [expr {$x_rb - 0.15}] $y_rb [expr {$x_rb + 0.15}] [expr {$y_branch - 0.3}]
via v2 $x_rb [expr {$y_branch - 0.3}]
via v1 $x_rb [expr {$y_branch - 0.3}]
rect metal1 [expr {$x_rb - 0.13}] [expr {$y_branch - 0.45}] [expr {$x_rb + 0.13}] [expr {$y_branch + 0.07}]
rect metal1 $x_rb [expr {$y_branch - 0.07}] [expr {[mx $cx] + 0.115}] [expr {$y_branch + 0.07}]
foreach {x y} [list $cx $cy [mx $cx] [expr {$cy + $dy}]] {
    rect metal1 [expr {$x - 0.115}] [expr {$y + 0.5}] [expr {$x + 0.115}] $y_branch
}

# VSS met3 between RB and the CP drop and spine, and its image by CN
set x_shield 6.65
rect_pn metal3 [expr {$x_shield - 0.15}] 20.9 [expr {$x_shield + 0.15}] 39.0
for {set line 0} {$line < $band_lines - 2} {incr line 2} {
    via_pn v2 $x_shield [band_y $line]
}

# ---------------------------------------------------------------- DI, DUMP AND TIES

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 injection w 1 l 1 nf 1 m 1 \
    guard 0 topc 1 botc 0 viasrc 0
set injection [instance list celldef injection]
delete

# DI on the axis: drain on node D, gate down to the VDI line, source down
# the axis to the PD pin at the top of the photodiode area
set iy [expr {$d_high + 0.67}]
place $injection 90h $axis $iy m1
rect metal1 [expr {$axis - 0.735}] [expr {[channel_y VDI] - 0.13}] [expr {$axis - 0.505}] [expr {$iy - 0.2}]
via v1 [expr {$axis - 0.62}] [channel_y VDI]
via v1 [expr {$axis + 0.155}] [expr {$iy + 0.645}] 1
via v2 [expr {$axis + 0.155}] [expr {$iy + 0.645}]
set pd_y 6.1
rect metal3 [expr {$axis - 0.15}] $pd_y [expr {$axis + 0.32}] [expr {$iy + 0.81}]

# dump device at the east end of the N row, drain to DUMP
set dump_x [mx [expr {[lindex $row_x 0] - 1.2}]]
place $steer 90h $dump_x [expr {$row_y + $dy}] m20
rect metal1 [expr {$dump_x - 0.445}] [expr {[channel_y SDUMP] - 0.13}] [expr {$dump_x - 0.215}] [expr {$row_y + $dy - 1.9}]
via v1 [expr {$dump_x - 0.33}] [channel_y SDUMP]
set y_dump [expr {$row_y + $dy + 2.145}]
via v1 [expr {$dump_x + 0.155}] $y_dump
rect metal2 [expr {$dump_x + 0.155}] [expr {$y_dump - 0.13}] $line_dump [expr {$y_dump + 0.13}]
via v2 $line_dump $y_dump
via v3 $line_dump $y_dump

# substrate tap between the P and N rows, tied to the bottom band shield
set tap_y 20.1
rect psd [expr {$axis - 0.15}] [expr {$tap_y - 0.45}] [expr {$axis + 0.15}] [expr {$tap_y + 0.45}]
rect psc [expr {$axis - 0.085}] [expr {$tap_y - 0.085}] [expr {$axis + 0.085}] [expr {$tap_y + 0.085}]
rect li [expr {$axis - 0.085}] [expr {$tap_y - 0.25}] [expr {$axis + 0.085}] [expr {$tap_y + 0.25}]
via mcon $axis $tap_y
rect metal1 [expr {$axis - 0.13}] $tap_y [expr {$axis + 0.13}] [band_y 0]
via v1 $axis [band_y 0]

# follower guard rings to VSS, reset guard rings (n-wells) to VDD
via_pn mcon [expr {$fx - 0.4}] [expr {$fy - 1.285}]
set top_shield [band_y [expr {$band_lines - 1}]]
rect_pn metal1 [expr {$fx - 0.53}] $top_shield [expr {$fx - 0.27}] [expr {$fy - 1.2}]
via_pn v1 [expr {$fx - 0.4}] $top_shield
set y [expr {$cy - 0.55}]
via_pn mcon [expr {$cx - 1.215}] $y
via_pn v1 [expr {$cx - 1.215}] $y 1
to_line [expr {$cx - 1.215}] $y $line_vdd

# ---------------------------------------------------------------- PORTS

# name of the N image of a P net: k mirrors east-west, CP becomes CN
proc image_of {net} {
    if {$net eq "CP"} { return CN }
    return DN[image_k [string index $net end]]
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
proc edge_pins {name layer y half} {
    global pitch
    pin $name $layer 0 [expr {$y - $half}] 0.1 [expr {$y + $half}]
    pin $name $layer [expr {$pitch - 0.1}] [expr {$y - $half}] $pitch [expr {$y + $half}]
}
proc end_pins {name layer x half {ends {0 1}}} {
    global pitch
    if {0 in $ends} { pin $name $layer [expr {$x - $half}] 0 [expr {$x + $half}] 0.1 }
    if {1 in $ends} { pin $name $layer [expr {$x - $half}] [expr {$pitch - 0.1}] [expr {$x + $half}] $pitch }
}

# row lines and the band
foreach name $channel_lines {
    edge_pins $name metal2 [channel_y $name] 0.07
}
for {set line 0} {$line < $band_lines} {incr line 2} {
    edge_pins VSS metal2 [band_y $line] 0.07
}
array set west_net {1 DP1 2 CP 3 DP7 4 DP0 5 DP3 6 DP6}
array set east_net {1 DP2 2 DP5 3 DP8 4 DP1 5 CP 6 DP7}
foreach s {1 2 3 4 5 6} {
    set y [band_y $slot($s)]
    pin $west_net($s) metal2 0 [expr {$y - 0.07}] 0.1 [expr {$y + 0.07}]
    pin $east_net($s) metal2 [expr {$pitch - 0.1}] [expr {$y - 0.07}] $pitch [expr {$y + 0.07}]
    set y [expr {$y + $dy}]
    pin [image_of $east_net($s)] metal2 0 [expr {$y - 0.07}] 0.1 [expr {$y + 0.07}]
    pin [image_of $west_net($s)] metal2 [expr {$pitch - 0.1}] [expr {$y - 0.07}] $pitch [expr {$y + 0.07}]
}

# column lines and verticals
foreach {net x ends} [list DP1 $col_a 1 CP $col_a 0 CP $col_b 1 DP7 $col_b 0] {
    end_pins $net metal3 $x 0.15 $ends
    end_pins [image_of $net] metal3 [mx $x] 0.15 $ends
}
foreach x $col_shield {
    end_pins VSS metal3 $x 0.15
    end_pins VSS metal3 [mx $x] 0.15
}
end_pins COLP metal4 $line_colp 0.2
end_pins COLN metal4 [mx $line_colp] 0.2
end_pins VDD metal4 $line_vdd 0.2
end_pins VDD metal4 [mx $line_vdd] 0.2
end_pins RSTC metal4 $line_rstc 0.2
end_pins DUMP metal4 $line_dump 0.2
pin PD metal3 [expr {$axis - 0.15}] $pd_y [expr {$axis + 0.32}] [expr {$pd_y + 0.3}]

# nodes D and RB, for probes
box [um [lindex $row_x 0]] [um $d_low] [um [expr {[lindex $row_x 0] + 0.1}]] [um $d_high]
label D c li
box [um [expr {$nx - 0.05}]] [um [expr {$py + 0.6}]] [um [expr {$nx + 0.05}]] [um [expr {$py + 0.7}]]
label RB c li

# ---------------------------------------------------------------- OUTPUT

select top cell
file mkdir build/layout
gds write build/layout/pixel.gds
quit -noprompt
