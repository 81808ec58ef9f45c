# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/div2.tcl
# writes build/layout/div2.mag and build/layout/div2.gds; coordinates are in um

# start from an empty folder, since load would read back cells of an earlier run
set out build/layout
file mkdir $out
foreach old [glob -nocomplain $out/*.mag $out/*.gds] {
    file delete $old
}
cd $out
drc off

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc device {cell kind params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $cell
}

proc place {cell name x y} {
    load div2
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# cuts, each with its own metal pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} {via2 $x $y}
    if {$top >= 4} {via3 $x $y}
}

# horizontal and vertical wires of a given width, centred on the line
proc hwire {layer x1 x2 y {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# p+ substrate ring with contacts and metal1, inner edges given
proc ptap_ring {x1 y1 x2 y2} {
    set width 0.5
    foreach {layer inset} {psd 0 psc 0.165 locali 0.08 mcon 0.165 metal1 0.05} {
        set left [expr {$x1 - $width + $inset}]
        set right [expr {$x2 + $width - $inset}]
        set bottom [expr {$y1 - $width + $inset}]
        set top [expr {$y2 + $width - $inset}]
        rect $layer $left $bottom $right [expr {$y1 - $inset}]
        rect $layer $left [expr {$y2 + $inset}] $right $top
        rect $layer $left $bottom [expr {$x1 - $inset}] $top
        rect $layer [expr {$x2 + $inset}] $bottom $right $top
    }
}

# device cells
# the 2/0.15 finger serves every lvt pair device and its dummies, four fingers a device
device div2_finger sky130_fd_pr__nfet_01v8_lvt \
    {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}
# each tail is two halves of 13 fingers, 26 units of the 2/0.5 reference diode
device div2_tail sky130_fd_pr__nfet_01v8 \
    {w 2 l 0.5 nf 13 guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}
device div2_tail_dummy sky130_fd_pr__nfet_01v8 \
    {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}
device div2_mref sky130_fd_pr__nfet_01v8 \
    {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}
device div2_moff sky130_fd_pr__nfet_01v8 \
    {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}
device div2_mnen sky130_fd_pr__nfet_01v8 \
    {w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}
device div2_mdiv sky130_fd_pr__nfet_01v8 \
    {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}
device div2_mpen sky130_fd_pr__pfet_01v8 \
    {w 1 l 0.15 nf 1 guard 1 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}
set load_length 2.96
device div2_load sky130_fd_pr__res_high_po_1p41 [list w 1.41 l $load_length nx 1 m 1 guard 0 full_metal 1]
device div2_rbias sky130_fd_pr__res_high_po_0p35 {w 0.35 l 20 nx 1 m 1 guard 0 full_metal 1}
device div2_rtop sky130_fd_pr__res_high_po_0p35 {w 0.35 l 16 nx 1 m 1 guard 0 full_metal 1}
device div2_rbot sky130_fd_pr__res_high_po_0p35 {w 0.35 l 24 nx 1 m 1 guard 0 full_metal 1}
device div2_coupling sky130_fd_pr__cap_mim_m3_1 \
    {w 8.5 l 8.5 nx 1 ny 1 dummy 0 square 0 bconnect 1 tconnect 1 ccov 100}

load div2 -silent
box values 0 0 0 0

# A div2_finger at (x, y) has its source and drain strips at x -+ 0.22 from y - 1.155 to
# y + 0.845 and its gate pad from y + 1.005 to y + 1.235; fingers 0.44 apart share a strip.

# a dummy finger with gate, source and drain on one metal1 plate
proc dummy_finger {name x y} {
    place div2_finger $name $x $y
    rect metal1 [expr {$x - 0.335}] [expr {$y + 0.6}] [expr {$x + 0.335}] [expr {$y + 1.235}]
}

# One row of a matched pair: a dummy, A B B A islands of two fingers that share their
# drain, and a dummy. Sources are bused at y - 0.85, the A and B drains at y - 0.2 and
# y + 0.45, the A and B gates at y + 1.75 and y + 2.35.
proc pair_row {tag a b x0 y} {
    set islands [list $a $b $b $a]
    dummy_finger ${tag}_dummy_left [expr {$x0 + 0.6}] $y
    set index 0
    foreach device $islands {
        set x [expr {$x0 + 1.9 + 1.6 * $index}]
        place div2_finger ${device}_f${index}a $x $y
        place div2_finger ${device}_f${index}b [expr {$x + 0.44}] $y
        # the two gate pads are one poly and metal1 shape
        rect poly [expr {$x + 0.16}] [expr {$y + 0.955}] [expr {$x + 0.28}] [expr {$y + 1.285}]
        rect locali [expr {$x + 0.16}] [expr {$y + 1.035}] [expr {$x + 0.28}] [expr {$y + 1.205}]
        rect metal1 [expr {$x - 0.145}] [expr {$y + 1.005}] [expr {$x + 0.585}] [expr {$y + 1.235}]
        # sources on the outer strips, the shared drain in the middle
        via1 [expr {$x - 0.22}] [expr {$y - 0.85}]
        via1 [expr {$x + 0.66}] [expr {$y - 0.85}]
        if {$device eq $a} {
            via1 [expr {$x + 0.22}] [expr {$y - 0.2}]
            rect metal1 [expr {$x + 0.06}] [expr {$y + 1.0}] [expr {$x + 0.38}] [expr {$y + 1.91}]
            via1 [expr {$x + 0.22}] [expr {$y + 1.75}]
        } else {
            via1 [expr {$x + 0.22}] [expr {$y + 0.45}]
            rect metal1 [expr {$x + 0.06}] [expr {$y + 1.0}] [expr {$x + 0.38}] [expr {$y + 2.51}]
            via1 [expr {$x + 0.22}] [expr {$y + 2.35}]
        }
        incr index
    }
    dummy_finger ${tag}_dummy_right [expr {$x0 + 1.9 + 1.6 * 4}] $y
}

# A latch at (x0, y0), with its tail, clock, hold and track rows inside one ring.
# Columns: on the left for s, h and t, on the right for the four data nets and, outside the
# ring, for the clocks and ib.
proc latch {tag x0 y0 names} {
    lassign $names t1 t2 h1 h2 c1 c2 tail

    set left_s [expr {$x0 + 0.0}]
    set left_h [expr {$x0 + 0.8}]
    set left_t [expr {$x0 + 1.6}]
    set columns {}
    foreach {net x} {on 10.4 op 11.2 dn 12.0 dp 12.8 cka 14.8 ckb 16.0 ib 17.2} {
        dict set columns $net [expr {$x0 + $x}]
    }

    set ring_left [expr {$x0 - 1.7}]
    set ring_right [expr {$x0 + 13.7}]
    set row_x [expr {$x0 + 1.55}]
    set row_left [expr {$row_x + 1.9 - 0.22}]
    set row_right [expr {$row_x + 1.9 + 1.6 * 3 + 0.66}]
    set tail_y [list [expr {$y0 + 1.0}] [expr {$y0 + 5.4}]]
    set clock_y [expr {$y0 + 9.8}]
    set hold_y [expr {$y0 + 14.2}]
    set track_y [expr {$y0 + 18.6}]

    # tail halves with a dummy at each end
    set half 0
    foreach y $tail_y {
        set xc [expr {$x0 + 6.0}]
        place div2_tail ${tail}_h$half $xc $y
        foreach side {-1 1} name {left right} {
            set xd [expr {$xc + 6.39 * $side}]
            place div2_tail_dummy ${tag}_tail_dummy_${name}_$half $xd $y
            rect metal1 [expr {$xd - 0.51}] [expr {$y + 0.6}] [expr {$xd + 0.51}] [expr {$y + 1.235}]
            rect metal1 [expr {$xd - 0.51}] [expr {$y - 1.9}] [expr {$xd - 0.28}] [expr {$y + 0.845}]
            rect metal1 [expr {$xd + 0.28}] [expr {$y - 1.9}] [expr {$xd + 0.51}] [expr {$y + 0.845}]
        }
        # sources on the even strips down to the ground bar, drains on the odd ones to t
        for {set strip 0} {$strip < 14} {incr strip} {
            set xs [expr {$xc - 5.135 + 0.79 * $strip}]
            if {$strip % 2 == 0} {
                rect metal1 [expr {$xs - 0.115}] [expr {$y - 1.9}] [expr {$xs + 0.115}] [expr {$y - 1.0}]
            } else {
                via1 $xs [expr {$y - 0.2}]
            }
        }
        rect metal1 [expr {$ring_left - 0.1}] [expr {$y - 1.9}] [expr {$ring_right + 0.1}] [expr {$y - 1.6}]
        hwire metal2 $left_t [expr {$xc + 5.135}] [expr {$y - 0.2}]
        via2 $left_t [expr {$y - 0.2}]
        # gate bar, then ib on metal2 past the right dummy
        rect metal1 [expr {$xc - 5.0}] [expr {$y + 1.005}] [expr {$xc + 5.2}] [expr {$y + 1.235}]
        rect metal1 [expr {$xc + 4.89}] [expr {$y + 1.005}] [expr {$xc + 5.21}] [expr {$y + 1.61}]
        via1 [expr {$xc + 5.05}] [expr {$y + 1.45}]
        hwire metal2 [expr {$xc + 5.05}] [dict get $columns ib] [expr {$y + 1.45}]
        via2 [dict get $columns ib] [expr {$y + 1.45}]
        incr half
    }
    vwire metal3 $left_t [lindex $tail_y 0] [expr {$clock_y - 0.85}]

    # clock pair: drains to s and h, sources to t
    pair_row ${tag}_clock $c1 $c2 $row_x $clock_y
    hwire metal2 $left_t $row_right [expr {$clock_y - 0.85}]
    via2 $left_t [expr {$clock_y - 0.85}]
    hwire metal2 $left_s $row_right [expr {$clock_y - 0.2}]
    via2 $left_s [expr {$clock_y - 0.2}]
    hwire metal2 $left_h $row_right [expr {$clock_y + 0.45}]
    via2 $left_h [expr {$clock_y + 0.45}]
    hwire metal2 $row_left [dict get $columns cka] [expr {$clock_y + 1.75}]
    via2 [dict get $columns cka] [expr {$clock_y + 1.75}]
    hwire metal2 $row_left [dict get $columns ckb] [expr {$clock_y + 2.35}]
    via2 [dict get $columns ckb] [expr {$clock_y + 2.35}]

    # hold pair: sources on h, drains on, op, gates op, on
    pair_row ${tag}_hold $h1 $h2 $row_x $hold_y
    hwire metal2 $left_h $row_right [expr {$hold_y - 0.85}]
    via2 $left_h [expr {$hold_y - 0.85}]
    hwire metal2 $row_left [dict get $columns on] [expr {$hold_y - 0.2}]
    via2 [dict get $columns on] [expr {$hold_y - 0.2}]
    hwire metal2 $row_left [dict get $columns op] [expr {$hold_y + 0.45}]
    via2 [dict get $columns op] [expr {$hold_y + 0.45}]
    hwire metal2 $row_left [dict get $columns op] [expr {$hold_y + 1.75}]
    via2 [dict get $columns op] [expr {$hold_y + 1.75}]
    hwire metal2 $row_left [dict get $columns on] [expr {$hold_y + 2.35}]
    via2 [dict get $columns on] [expr {$hold_y + 2.35}]

    # track pair: sources on s, drains on, op, gates dn, dp
    pair_row ${tag}_track $t1 $t2 $row_x $track_y
    hwire metal2 $left_s $row_right [expr {$track_y - 0.85}]
    via2 $left_s [expr {$track_y - 0.85}]
    hwire metal2 $row_left [dict get $columns on] [expr {$track_y - 0.2}]
    via2 [dict get $columns on] [expr {$track_y - 0.2}]
    hwire metal2 $row_left [dict get $columns op] [expr {$track_y + 0.45}]
    via2 [dict get $columns op] [expr {$track_y + 0.45}]
    hwire metal2 $row_left [dict get $columns dn] [expr {$track_y + 1.75}]
    via2 [dict get $columns dn] [expr {$track_y + 1.75}]
    hwire metal2 $row_left [dict get $columns dp] [expr {$track_y + 2.35}]
    via2 [dict get $columns dp] [expr {$track_y + 2.35}]

    vwire metal3 $left_s [expr {$clock_y - 0.2}] [expr {$track_y - 0.85}]
    vwire metal3 $left_h [expr {$clock_y + 0.45}] [expr {$hold_y - 0.85}]

    # dummies of the pair rows to the ring
    foreach y [list $clock_y $hold_y $track_y] {
        rect metal1 [expr {$ring_left - 0.1}] [expr {$y + 0.6}] [expr {$row_x + 0.9}] [expr {$y + 1.235}]
        rect metal1 [expr {$row_x + 8.0}] [expr {$y + 0.6}] [expr {$ring_right + 0.1}] [expr {$y + 1.235}]
    }

    ptap_ring $ring_left [expr {$y0 - 1.6}] $ring_right [expr {$y0 + 21.8}]
    return $columns
}

# the two latches, same orientation, I on the left and Q on the right
set pitch 22.0
set columns1 [latch latch1 0 0 {xm1t1 xm1t2 xm1h1 xm1h2 xm1c1 xm1c2 xm1tail}]
set columns2 [latch latch2 $pitch 0 {xm2t1 xm2t2 xm2h1 xm2h2 xm2c1 xm2c2 xm2tail}]

# Output tracks on metal4, all four from the same left end to the same right end, so that
# ip, in, qp and qn carry equal wire. Each net has one tap in its own latch and one in the other.
set track_left 10.2
set track_right 35.0
set outputs {ip 23.2 in 25.0 qp 26.8 qn 28.6}
# the outputs start at the hold row, the other latch's inputs at the track row
set taps [list ip [list [dict get $columns1 op] 13.8 [dict get $columns2 dn] 20.1] \
              in [list [dict get $columns1 on] 13.8 [dict get $columns2 dp] 20.1] \
              qp [list [dict get $columns2 op] 13.8 [dict get $columns1 dp] 20.1] \
              qn [list [dict get $columns2 on] 13.8 [dict get $columns1 dn] 20.1]]
foreach {net y} $outputs {
    hwire metal4 $track_left $track_right $y 0.5
    foreach {x bottom} [dict get $taps $net] {
        vwire metal3 $x $bottom $y
        via3 $x $y
    }
}

# loads above the tracks, one row in the order of the tracks
set load_y 35.0
set loads {xrl1p ip 22.0 xrl1n in 25.0 xrl2p qp 28.0 xrl2n qn 31.0}
foreach {name net x} $loads {
    place div2_load $name $x $load_y
    set inner [expr {$load_length / 2.0 - 0.055}]
    set outer [expr {$load_length / 2.0 + 2.05}]
    set y [expr {$load_y - ($inner + $outer) / 2.0}]
    rect metal1 [expr {$x - 0.655}] [expr {$load_y - $outer}] [expr {$x + 0.655}] [expr {$load_y - $inner}]
    stack $x $y 3
    vwire metal3 $x $y [dict get $outputs $net]
    via3 $x [dict get $outputs $net]
}
set load_top [expr {$load_y + $load_length / 2.0 + 0.9975}]
hwire metal1 20.0 33.0 $load_top 1.0

# clock and bias tracks under the latches on metal2
set ib_y -3.0
set ckp_y -4.4
set ckn_y -5.8
set clock_left 12.8
set clock_right 38.6
hwire metal2 $clock_left $clock_right $ckp_y 0.4
hwire metal2 $clock_left $clock_right $ckn_y 0.4
set clock_taps [list ckp [list [dict get $columns1 cka] [dict get $columns2 ckb]] \
                    ckn [list [dict get $columns1 ckb] [dict get $columns2 cka]]]
foreach {net y} [list ckp $ckp_y ckn $ckn_y] {
    foreach x [dict get $clock_taps $net] {
        vwire metal3 $x $y 12.4
        via2 $x $y
    }
}
hwire metal2 -6.0 [dict get $columns2 ib] $ib_y 0.4
foreach x [list [dict get $columns1 ib] [dict get $columns2 ib]] {
    vwire metal3 $x $ib_y 7.0
    via2 $x $ib_y
}

# coupling capacitors, mirrored about the centre of the clock tracks, top plates to the clocks
set centre [expr {($clock_left + $clock_right) / 2.0}]
set cap_y -13.0
set caps [list xcc1 ckp $ckp_y inp [expr {$centre - 6.0}] xcc2 ckn $ckn_y inn [expr {$centre + 6.0}]]
foreach {name clock clock_y input x} $caps {
    place div2_coupling $name $x $cap_y
    set riser [expr {$x - 0.7}]
    rect metal4 [expr {$riser - 0.3}] [expr {$cap_y + 3.9}] [expr {$riser + 0.3}] [expr {$cap_y + 6.55}]
    via3 $riser [expr {$cap_y + 6.3}]
    vwire metal3 $riser [expr {$cap_y + 6.3}] $clock_y
    via2 $riser $clock_y
}

# bias resistors from each clock to vb, at the outer sides of the capacitors
set rbias_y -18.0
set rbiases [list xrb1 ckp $ckp_y [expr {$centre - 12.6}] xrb2 ckn $ckn_y [expr {$centre + 12.6}]]
foreach {name clock clock_y x} $rbiases {
    place div2_rbias $name $x $rbias_y
    set top [expr {$rbias_y + 11.0}]
    rect metal1 [expr {$x - 0.16}] [expr {$rbias_y + 9.945}] [expr {$x + 0.16}] [expr {$rbias_y + 12.05}]
    stack $x $top 3
    vwire metal3 $x $top $clock_y
    via2 $x $clock_y
    rect metal1 [expr {$x - 0.16}] [expr {$rbias_y - 12.05}] [expr {$x + 0.16}] [expr {$rbias_y - 9.945}]
    via1 $x [expr {$rbias_y - 11.0}]
}
set vb_y [expr {$rbias_y - 11.0}]
hwire metal2 -13.0 [expr {$centre + 12.6}] $vb_y 0.4

# Bias group on the left: the reference diode, its off switch, the enable inverter and the
# divider switch in one ring; the pfet of the inverter in its own well below.
set bias_x -4.0
set devices {div2_mref xmref -8.0 div2_moff xmoff -11.0 div2_mnen xmnen -13.5 div2_mdiv xmdiv -16.5}
foreach {cell name y} $devices {
    place $cell $name $bias_x $y
}
place div2_mpen xmpen $bias_x -21.5

# sources to the ground spine on the left
set spine [expr {$bias_x - 1.2}]
rect metal1 [expr {$spine - 0.15}] -18.5 [expr {$spine + 0.15}] -6.3
foreach {cell name y} $devices {
    set inner [expr {$cell eq "div2_mref" ? 0.28 : 0.105}]
    rect metal1 $spine [expr {$y - 0.3}] [expr {$bias_x - $inner}] [expr {$y - 0.1}]
}
ptap_ring [expr {$bias_x - 1.9}] -18.6 [expr {$bias_x + 1.9}] -6.0
rect metal1 [expr {$bias_x - 2.0}] -12.5 $spine -12.2

# ib: diode drain and gate, and the off switch drain
rect metal1 [expr {$bias_x + 0.105}] -10.9 [expr {$bias_x + 0.6}] -10.655
rect metal1 [expr {$bias_x + 0.4}] -10.9 [expr {$bias_x + 0.6}] -7.0
rect metal1 [expr {$bias_x - 0.23}] -7.0 [expr {$bias_x + 0.6}] -6.765
rect metal1 [expr {$bias_x + 0.4}] -7.06 [expr {$bias_x + 0.9}] -6.765
via1 [expr {$bias_x + 0.9}] -6.9
vwire metal2 [expr {$bias_x + 0.9}] -6.9 $ib_y 0.32

# enb: off switch gate, inverter drains
set enb_x [expr {$bias_x + 1.6}]
via1 $bias_x -10.3
hwire metal2 $bias_x $enb_x -10.3
via1 [expr {$bias_x + 0.22}] -13.65
hwire metal2 [expr {$bias_x + 0.22}] $enb_x -13.65
via1 [expr {$bias_x + 0.22}] -21.5
hwire metal2 [expr {$bias_x + 0.22}] $enb_x -21.5
vwire metal2 $enb_x -10.3 -21.5 0.32

# en: inverter gates and the divider switch gate, on metal3
set en_x [expr {$bias_x - 0.8}]
foreach y {-13.1 -15.35 -20.83} {
    via1 $bias_x $y
    hwire metal2 $en_x $bias_x $y
    via2 $en_x $y
}
vwire metal3 $en_x -13.1 -23.5 0.4

# pfet source and well to vdd
via1 [expr {$bias_x - 0.22}] -22.05
rect locali [expr {$bias_x - 0.875}] -22.0 [expr {$bias_x - 0.705}] -21.0
rect mcon [expr {$bias_x - 0.875}] -21.6 [expr {$bias_x - 0.705}] -21.4
rect metal1 [expr {$bias_x - 0.9}] -21.7 [expr {$bias_x - 0.68}] -21.3
via1 [expr {$bias_x - 0.8}] -21.5

# clock divider: RTOP from vdd to vb, RBOT from vb to vbot, MDIV to ground
set rtop_x -7.5
set rtop_y 13.0
place div2_rtop xrtop $rtop_x $rtop_y
set rbot_x -7.5
set rbot_y -14.0
place div2_rbot xrbot $rbot_x $rbot_y
rect metal1 [expr {$rtop_x - 0.16}] [expr {$rtop_y + 7.945}] [expr {$rtop_x + 0.16}] [expr {$rtop_y + 10.05}]
rect metal1 [expr {$rtop_x - 0.16}] [expr {$rtop_y - 10.05}] [expr {$rtop_x + 0.16}] [expr {$rtop_y - 7.945}]
rect metal1 [expr {$rbot_x - 0.16}] [expr {$rbot_y + 11.945}] [expr {$rbot_x + 0.16}] [expr {$rbot_y + 14.05}]
rect metal1 [expr {$rbot_x - 0.16}] [expr {$rbot_y - 14.05}] [expr {$rbot_x + 0.16}] [expr {$rbot_y - 11.945}]
set vb_x -13.0
vwire metal1 $rtop_x [expr {$rtop_y - 9.0}] -1.0 0.32
hwire metal1 $vb_x $rbot_x 0.0 0.4
via1 $vb_x 0.0
vwire metal2 $vb_x 0.0 $vb_y 0.32
# vbot on metal3 to the divider switch drain
stack $rbot_x [expr {$rbot_y - 13.0}] 3
stack [expr {$bias_x + 0.22}] -16.8 3
hwire metal3 $rbot_x [expr {$bias_x + 0.22}] [expr {$rbot_y - 13.0}] 0.4
vwire metal3 [expr {$bias_x + 0.22}] -16.8 [expr {$rbot_y - 13.0}] 0.4

# supply: the load row, RTOP and the pfet on one metal2 line
set vdd_y 40.5
via1 $rtop_x [expr {$rtop_y + 9.0}]
vwire metal2 $rtop_x [expr {$rtop_y + 9.0}] $vdd_y 0.32
foreach {name net x} $loads {
    via1 $x $load_top
    vwire metal2 $x $load_top $vdd_y 0.32
}
hwire metal2 -12.0 33.0 $vdd_y 0.6
vwire metal2 -12.0 $vdd_y -22.05 0.4
hwire metal2 -12.0 [expr {$bias_x - 0.22}] -22.05 0.32
rect metal2 -12.2 -22.21 [expr {$bias_x - 0.64}] -21.34

# ground: the rings joined on metal1
rect metal1 -2.1 -6.0 -1.75 -1.9
hwire metal1 13.7 [expr {$pitch - 1.7}] -1.85 0.5

# ports on metal in the top cell
proc pin {net layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.3 0 0 0 c $layer
    port make
}
foreach {net y} $outputs {
    pin $net metal4 $track_right $y
}
pin inp metal3 [expr {$centre - 6.0 - 4.9}] [expr {$cap_y - 4.2}]
pin inn metal3 [expr {$centre + 6.0 - 4.9}] [expr {$cap_y - 4.2}]
pin en metal3 $en_x -23.5
pin ib metal2 -6.0 $ib_y
pin vdd metal2 -12.0 $vdd_y
pin vss metal1 -1.925 -4.0

save div2
gds write div2
quit -noprompt
