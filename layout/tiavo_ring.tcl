# ==============================================================================
# tiavo_ring.tcl : ring oscillator layout, drawn and checked
# ==============================================================================
# Run from the repository root in batch Magic (make layout). Coordinates are in um
# and converted to Magic internal units (5 nm) by um.

set outdir build/layout
file mkdir $outdir
cd $outdir

drc off
snap internal
cellname rename (UNNAMED) tiavo_ring
load tiavo_ring

proc um {x} { return [expr {round($x * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Place a generated device with its centre at (x, y). Magic draws the device around
# its own origin, so the cell is moved by the centre of its bounding box.
proc device {name type x y params} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2}]
    set dx [expr {[um $x] - $cx}]
    set dy [expr {[um $y] - $cy}]
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]i }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]i }
    select clear
}

# via1 on a source or drain strip, centred at (x, y). The strip is 0.23 um wide, so a
# metal 1 pad is added to give the via its 0.03 um end overlap along the strip.
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 with its metal 2 and metal 3 landing
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.165}] [expr {$x + 0.17}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal 1 gate strap up to metal 3 at (x, y)
proc gatestack {x y} {
    via1 $x $y
    via2 $x $y
}

# guard ring or rail metal 1 up to metal 3, the metal 1 widened for the via end overlap
proc tie {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2 $x $y
}

# port label on metal
proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc vertical {x y1 y2} {
    rect m3 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.165}] \
            [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.165}]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Eight columns, one per ph node, in ring order a0 b0 a1 b1 a2 b2 a3 b3. Each column
# holds the main inverter and the cross device of its node, NMOS below and PMOS above
# a channel of eight metal 2 tracks, one per ph node. Metal 3 verticals take each
# column's output, main gate and cross gate to the tracks, so every node has one
# driver column, one main reader and one cross reader wired alike.

set pitch       7.5
set y_n         0.0
set y_p         10.0
set x_main      2.2
set x_cross     5.79
set x_gate      1.6
set x_out       2.9
set track_base  2.3
set track_pitch 0.6
set width       [expr {8 * $pitch}]

# column: node, main input, cross input, stage name
set columns {
    {ph0 ph3 ph4 A0}
    {ph4 ph7 ph0 B0}
    {ph5 ph0 ph1 A1}
    {ph1 ph4 ph5 B1}
    {ph2 ph5 ph6 A2}
    {ph6 ph1 ph2 B2}
    {ph7 ph2 ph3 A3}
    {ph3 ph6 ph7 B3}
}

proc track {node} {
    global track_base track_pitch
    set t [string range $node 2 end]
    return [expr {$track_base + $track_pitch * $t + 0.15}]
}

# device parameters: w, l, fingers, guard ring contact side
set nmain  {w 2 l 0.3 nf 4 m 1 guard 1 viagb 100}
set ncross {w 2 l 0.3 nf 2 m 1 guard 1 viagb 100}
set pmain  {w 4 l 0.35 nf 4 m 1 guard 1 viagt 100}
set pcross {w 4 l 0.35 nf 2 m 1 guard 1 viagt 100}

# strip pitch (l + 0.29) and gate pad rows, from the generator's drawing
set n_pitch 0.59
set p_pitch 0.64
set n_pad   {1.16 1.5}
set p_pad   {-2.545 -2.205}

# ------------------------------------------------------------------------------
# Ring core
# ------------------------------------------------------------------------------

set c 0
foreach column $columns {
    lassign $column node in_main in_cross stage
    set x0 [expr {$c * $pitch}]
    set xm [expr {$x0 + $x_main}]
    set xc [expr {$x0 + $x_cross}]

    device XMN$stage  sky130_fd_pr__nfet_01v8_lvt $xm $y_n $nmain
    device XMNX$stage sky130_fd_pr__nfet_01v8_lvt $xc $y_n $ncross
    device XMP$stage  sky130_fd_pr__pfet_01v8_lvt $xm $y_p $pmain
    device XMPX$stage sky130_fd_pr__pfet_01v8_lvt $xc $y_p $pcross

    # source and drain straps, drains on the even strips
    rect m2 [expr {$x0 + 0.85}] [expr {$y_n + 0.3}] [expr {$x0 + 6.55}] [expr {$y_n + 0.6}]
    rect m2 [expr {$x0 + 0.85}] [expr {$y_n - 0.6}] [expr {$x0 + 6.55}] [expr {$y_n - 0.3}]
    rect m2 [expr {$x0 + 0.75}] [expr {$y_p - 0.6}] [expr {$x0 + 6.6}] [expr {$y_p - 0.3}]
    rect m2 [expr {$x0 + 0.75}] [expr {$y_p + 0.3}] [expr {$x0 + 6.6}] [expr {$y_p + 0.6}]
    for {set i 0} {$i <= 4} {incr i} {
        set sx [expr {$xm + ($i - 2) * $n_pitch}]
        via1 $sx [expr {$y_n + ($i % 2 ? -0.45 : 0.45)}]
        set sx [expr {$xm + ($i - 2) * $p_pitch}]
        via1 $sx [expr {$y_p + ($i % 2 ? 0.45 : -0.45)}]
    }
    for {set i 0} {$i <= 2} {incr i} {
        set sx [expr {$xc + ($i - 1) * $n_pitch}]
        via1 $sx [expr {$y_n + ($i % 2 ? -0.45 : 0.45)}]
        set sx [expr {$xc + ($i - 1) * $p_pitch}]
        via1 $sx [expr {$y_p + ($i % 2 ? 0.45 : -0.45)}]
    }

    # gate straps over the pad rows, NMOS top and PMOS bottom taken up to metal 3. The
    # far rows are strapped too, as a lone pad is below the metal 1 minimum area.
    lassign $n_pad g1 g2
    rect m1 [expr {$xm - 1.03}] [expr {$y_n + $g1}] [expr {$xm + 1.03}] [expr {$y_n + $g2}]
    rect m1 [expr {$xc - 0.44}] [expr {$y_n + $g1}] [expr {$xc + 0.44}] [expr {$y_n + $g2}]
    rect m1 [expr {$xm - 1.03}] [expr {$y_n - 1.39}] [expr {$xm + 1.03}] [expr {$y_n - 1.16}]
    rect m1 [expr {$xc - 0.44}] [expr {$y_n - 1.39}] [expr {$xc + 0.44}] [expr {$y_n - 1.16}]
    lassign $p_pad g1 g2
    rect m1 [expr {$xm - 1.115}] [expr {$y_p + $g1}] [expr {$xm + 1.115}] [expr {$y_p + $g2}]
    rect m1 [expr {$xc - 0.475}] [expr {$y_p + $g1}] [expr {$xc + 0.475}] [expr {$y_p + $g2}]
    rect m1 [expr {$xm - 1.115}] [expr {$y_p + 2.205}] [expr {$xm + 1.115}] [expr {$y_p + 2.435}]
    rect m1 [expr {$xc - 0.475}] [expr {$y_p + 2.205}] [expr {$xc + 0.475}] [expr {$y_p + 2.435}]

    set gn [expr {$y_n + 1.33}]
    set gp [expr {$y_p - 2.375}]
    set xg [expr {$x0 + $x_gate}]
    set xo [expr {$x0 + $x_out}]

    # main gate
    gatestack $xg $gn
    gatestack $xg $gp
    vertical $xg $gn $gp
    via2 $xg [track $in_main]

    # cross gate
    gatestack $xc $gn
    gatestack $xc $gp
    vertical $xc $gn $gp
    via2 $xc [track $in_cross]

    # output
    via2 $xo [expr {$y_n + 0.45}]
    via2 $xo [expr {$y_p - 0.45}]
    vertical $xo [expr {$y_n + 0.45}] [expr {$y_p - 0.45}]
    via2 $xo [track $node]

    # sources to the starved rails
    via2 $xg [expr {$y_n - 0.45}]
    via2 $xg [expr {$y_n - 2.7}]
    vertical $xg [expr {$y_n - 0.45}] [expr {$y_n - 2.7}]
    via2 $xg [expr {$y_p + 0.45}]
    via2 $xg [expr {$y_p + 3.7}]
    vertical $xg [expr {$y_p + 0.45}] [expr {$y_p + 3.7}]

    incr c
}

# ------------------------------------------------------------------------------
# Injectors
# ------------------------------------------------------------------------------
# Edge k pushes ph_k up through MPS_k and MPJ_k above the column of ph_k, and pulls
# ph_(k+4) down through MNS_k and MNJ_k below the column of ph_(k+4). The output
# vertical of the column runs on to the switch drain. Each 44-finger limit is drawn
# as four rows of eleven to fit the column width.

set y_ps    17.0
set y_pj    {22.2 26.4 30.6 34.8}
set y_ns    -5.3
set y_nj    {-9.0 -12.1 -15.2 -18.3}
set x_rail  4.2
set s_pitch 0.48

# m1 pad on a gate contact, so that a via1 fits on it
proc gatepad {x y1 y2} {
    rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

# The l 0.15 switches take alternate gate contacts top and bottom, so the two pads
# are joined by a metal 2 loop round one end of the device (side -1 left, 1 right).
proc switchgate {xs ybottom ytop {side -1}} {
    gatepad [expr {$xs - 0.24}] [expr {$ybottom - 0.17}] [expr {$ybottom + 0.17}]
    gatepad [expr {$xs + 0.24}] [expr {$ytop - 0.17}] [expr {$ytop + 0.17}]
    via1 [expr {$xs - 0.24}] $ybottom
    via1 [expr {$xs + 0.24}] $ytop
    set xl [expr {$xs + $side * 1.0}]
    if {$side < 0} {
        set bottom_end [expr {$xs - 0.07}]
        set top_end    [expr {$xs + 0.41}]
    } else {
        set bottom_end [expr {$xs - 0.41}]
        set top_end    [expr {$xs + 0.07}]
    }
    rect m2 [expr {min($xl - 0.13, $bottom_end)}] [expr {$ybottom - 0.15}] \
            [expr {max($xl + 0.13, $bottom_end)}] [expr {$ybottom + 0.15}]
    rect m2 [expr {min($xl - 0.13, $top_end)}] [expr {$ytop - 0.15}] \
            [expr {max($xl + 0.13, $top_end)}] [expr {$ytop + 0.15}]
    rect m2 [expr {$xl - 0.13}] [expr {$ybottom - 0.15}] [expr {$xl + 0.13}] [expr {$ytop + 0.15}]
}

proc pinjector {c k} {
    global pitch x_out x_gate x_rail y_p y_ps y_pj s_pitch
    set x0 [expr {$c * $pitch}]
    set xs [expr {$x0 + $x_out}]
    set xg [expr {$x0 + $x_gate}]
    set xr [expr {$x0 + $x_rail}]

    # switch: drains on the outer strips, source in the middle
    device XMPS$k sky130_fd_pr__pfet_01v8 $xs $y_ps {w 4 l 0.15 nf 2 m 1 guard 1 viagt 100}
    rect m2 [expr {$xs - 0.64}] [expr {$y_ps - 0.6}] [expr {$xs + 0.64}] [expr {$y_ps - 0.3}]
    rect m2 [expr {$xs - 0.64}] [expr {$y_ps + 0.3}] [expr {$xs + 0.64}] [expr {$y_ps + 0.6}]
    via1 [expr {$xs - $s_pitch}] [expr {$y_ps - 0.45}]
    via1 [expr {$xs + $s_pitch}] [expr {$y_ps - 0.45}]
    via1 $xs [expr {$y_ps + 0.45}]
    switchgate $xs [expr {$y_ps - 2.32}] [expr {$y_ps + 2.32}]
    pin injp$k m2 [expr {$xs - 1.13}] [expr {$y_ps - 0.2}] [expr {$xs - 0.87}] [expr {$y_ps + 0.2}]

    # ph_k from the column output
    via2 $xs [expr {$y_p - 0.45}]
    via2 $xs [expr {$y_ps - 0.45}]
    vertical $xs [expr {$y_p - 0.45}] [expr {$y_ps - 0.45}]

    # limit rows
    set r 0
    foreach y $y_pj {
        device XMPJ${k}_$r sky130_fd_pr__pfet_01v8 $xs $y {w 2 l 0.15 nf 11 m 1 guard 1 viagt 100}
        rect m2 [expr {$xs - 2.82}] [expr {$y - 0.6}] [expr {$xs + 2.82}] [expr {$y - 0.3}]
        rect m2 [expr {$xs - 2.82}] [expr {$y + 0.3}] [expr {$xs + 2.82}] [expr {$y + 0.6}]
        for {set i 0} {$i <= 11} {incr i} {
            via1 [expr {$xs + ($i - 5.5) * $s_pitch}] [expr {$y + ($i % 2 ? 0.45 : -0.45)}]
        }
        rect m1 [expr {$xs - 2.545}] [expr {$y - 1.545}] [expr {$xs + 2.545}] [expr {$y - 1.205}]
        rect m1 [expr {$xs - 2.065}] [expr {$y + 1.205}] [expr {$xs + 2.065}] [expr {$y + 1.545}]
        gatestack $xg [expr {$y - 1.375}]
        gatestack $xg [expr {$y + 1.375}]
        via2 $xs [expr {$y - 0.45}]
        via2 $xr [expr {$y + 0.45}]
        tie $xr [expr {$y + 1.83}]
        incr r
    }
    set top [lindex $y_pj end]
    set bottom [lindex $y_pj 0]

    # lp_k, vpi and vdd verticals
    via2 $xs [expr {$y_ps + 0.45}]
    vertical $xs [expr {$y_ps + 0.45}] [expr {$top - 0.45}]
    vertical $xg [expr {$bottom - 1.375}] [expr {$top + 1.375}]
    rect m1 [expr {$xs + 0.9}] [expr {$y_ps + 2.715}] [expr {$xr + 0.2}] [expr {$y_ps + 2.945}]
    tie $xr [expr {$y_ps + 2.83}]
    tie $xr [expr {$y_p + 2.98}]
    vertical $xr [expr {$y_p + 2.98}] [expr {$top + 1.83}]
}

proc ninjector {c k} {
    global pitch x_out x_gate x_rail y_n y_ns y_nj s_pitch
    set x0 [expr {$c * $pitch}]
    set xs [expr {$x0 + $x_out}]
    set xg [expr {$x0 + $x_gate}]
    set xr [expr {$x0 + $x_rail}]

    device XMNS$k sky130_fd_pr__nfet_01v8 $xs $y_ns {w 2 l 0.15 nf 2 m 1 guard 1 viagb 100}
    rect m2 [expr {$xs - 0.64}] [expr {$y_ns + 0.3}] [expr {$xs + 0.64}] [expr {$y_ns + 0.6}]
    rect m2 [expr {$xs - 0.64}] [expr {$y_ns - 0.6}] [expr {$xs + 0.64}] [expr {$y_ns - 0.3}]
    via1 [expr {$xs - $s_pitch}] [expr {$y_ns + 0.45}]
    via1 [expr {$xs + $s_pitch}] [expr {$y_ns + 0.45}]
    via1 $xs [expr {$y_ns - 0.45}]
    switchgate $xs [expr {$y_ns - 1.33}] [expr {$y_ns + 1.33}]
    pin injn$k m2 [expr {$xs - 1.13}] [expr {$y_ns - 0.2}] [expr {$xs - 0.87}] [expr {$y_ns + 0.2}]

    via2 $xs [expr {$y_n + 0.45}]
    via2 $xs [expr {$y_ns + 0.45}]
    vertical $xs [expr {$y_n + 0.45}] [expr {$y_ns + 0.45}]

    set r 0
    foreach y $y_nj {
        device XMNJ${k}_$r sky130_fd_pr__nfet_01v8 $xs $y {w 1 l 0.15 nf 11 m 1 guard 1 viagb 100}
        rect m2 [expr {$xs - 2.82}] [expr {$y + 0.07}] [expr {$xs + 2.82}] [expr {$y + 0.37}]
        rect m2 [expr {$xs - 2.82}] [expr {$y - 0.37}] [expr {$xs + 2.82}] [expr {$y - 0.07}]
        for {set i 0} {$i <= 11} {incr i} {
            via1 [expr {$xs + ($i - 5.5) * $s_pitch}] [expr {$y + ($i % 2 ? -0.22 : 0.22)}]
        }
        rect m1 [expr {$xs - 2.545}] [expr {$y - 1.0}] [expr {$xs + 2.545}] [expr {$y - 0.66}]
        rect m1 [expr {$xs - 2.065}] [expr {$y + 0.66}] [expr {$xs + 2.065}] [expr {$y + 1.0}]
        gatestack $xg [expr {$y - 0.83}]
        gatestack $xg [expr {$y + 0.83}]
        via2 $xs [expr {$y + 0.22}]
        via2 $xr [expr {$y - 0.22}]
        tie $xr [expr {$y - 1.285}]
        incr r
    }
    set top [lindex $y_nj 0]
    set bottom [lindex $y_nj end]

    via2 $xs [expr {$y_ns - 0.45}]
    vertical $xs [expr {$y_ns - 0.45}] [expr {$bottom + 0.22}]
    vertical $xg [expr {$top + 0.83}] [expr {$bottom - 0.83}]
    rect m1 [expr {$xs + 0.9}] [expr {$y_ns - 1.9}] [expr {$xr + 0.2}] [expr {$y_ns - 1.67}]
    tie $xr [expr {$y_ns - 1.785}]
    tie $xr [expr {$y_n - 1.935}]
    vertical $xr [expr {$y_n - 1.935}] [expr {$bottom - 1.285}]
}

set c 0
foreach column $columns {
    set k [string range [lindex $column 0] 2 end]
    pinjector $c $k
    ninjector $c [expr {($k + 4) % 8}]
    incr c
}

# vpi and vni rails joining the limit gates of every column
set y_vpi [expr {[lindex $y_pj end] + 2.6}]
set y_vni [expr {[lindex $y_nj end] - 2.0}]
rect m2 0.2 [expr {$y_vpi - 0.15}] [expr {$width - 0.2}] [expr {$y_vpi + 0.15}]
rect m2 0.2 [expr {$y_vni - 0.15}] [expr {$width - 0.2}] [expr {$y_vni + 0.15}]
for {set c 0} {$c < 8} {incr c} {
    set xg [expr {$c * $pitch + $x_gate}]
    via2 $xg $y_vpi
    vertical $xg [expr {[lindex $y_pj end] + 1.375}] $y_vpi
    via2 $xg $y_vni
    vertical $xg [expr {[lindex $y_nj end] - 0.83}] $y_vni
}

# ------------------------------------------------------------------------------
# Hold devices and enable
# ------------------------------------------------------------------------------
# Every ph node carries a hold NMOS and PMOS beside its injection switches, drawn as
# two fingers of half the schematic width. Only MNH0 (gate enb) and MPH4 (gate en)
# are live; the rest are off dummies with the gate tied to the source, so all eight
# nodes see the same load. The gate loops sit on the right, clear of the drain link.

set x_hold 5.9

proc phold {c n} {
    global pitch x_out x_hold x_rail y_ps s_pitch
    set x0 [expr {$c * $pitch}]
    set xs [expr {$x0 + $x_out}]
    set xh [expr {$x0 + $x_hold}]
    set xr [expr {$x0 + $x_rail}]

    device XMPH$n sky130_fd_pr__pfet_01v8 $xh $y_ps {w 4 l 0.15 nf 2 m 1 guard 1 viagt 100}
    rect m2 [expr {$xs + 0.64}] [expr {$y_ps - 0.6}] [expr {$xh + 0.64}] [expr {$y_ps - 0.3}]
    via1 [expr {$xh - $s_pitch}] [expr {$y_ps - 0.45}]
    via1 [expr {$xh + $s_pitch}] [expr {$y_ps - 0.45}]
    via1 $xh [expr {$y_ps + 0.45}]
    switchgate $xh [expr {$y_ps - 2.32}] [expr {$y_ps + 2.32}] 1
    set right [expr {$n == 4 ? $xh + 0.64 : $xh + 1.13}]
    rect m2 [expr {$xr - 0.185}] [expr {$y_ps + 0.3}] $right [expr {$y_ps + 0.6}]
    via2 $xr [expr {$y_ps + 0.45}]
    rect m1 [expr {$xr + 0.2}] [expr {$y_ps + 2.715}] $xh [expr {$y_ps + 2.945}]
}

proc nhold {c n} {
    global pitch x_out x_hold x_rail y_ns s_pitch
    set x0 [expr {$c * $pitch}]
    set xs [expr {$x0 + $x_out}]
    set xh [expr {$x0 + $x_hold}]
    set xr [expr {$x0 + $x_rail}]

    device XMNH$n sky130_fd_pr__nfet_01v8 $xh $y_ns {w 2 l 0.15 nf 2 m 1 guard 1 viagb 100}
    rect m2 [expr {$xs + 0.64}] [expr {$y_ns + 0.3}] [expr {$xh + 0.64}] [expr {$y_ns + 0.6}]
    via1 [expr {$xh - $s_pitch}] [expr {$y_ns + 0.45}]
    via1 [expr {$xh + $s_pitch}] [expr {$y_ns + 0.45}]
    via1 $xh [expr {$y_ns - 0.45}]
    switchgate $xh [expr {$y_ns - 1.33}] [expr {$y_ns + 1.33}] 1
    set right [expr {$n == 0 ? $xh + 0.64 : $xh + 1.13}]
    rect m2 [expr {$xr - 0.185}] [expr {$y_ns - 0.6}] $right [expr {$y_ns - 0.3}]
    via2 $xr [expr {$y_ns - 0.45}]
    rect m1 [expr {$xr + 0.2}] [expr {$y_ns - 1.9}] $xh [expr {$y_ns - 1.67}]
}

set c 0
foreach column $columns {
    set n [string range [lindex $column 0] 2 end]
    phold $c $n
    nhold $c $n
    incr c
}

# en inverter above the vpi rail, its PMOS in a well of its own. enb runs down the
# right edge of column 0 to MNH0, en down column 1 to MPH4.
set x_inv 10.0
set y_inv_n 39.0
set y_inv_p 42.2
set y_en    [expr {$y_inv_n + 1.6}]
set x_enb   [expr {$x_hold + 1.0}]
set x_en    [expr {$pitch + $x_hold + 1.0}]
set x_vdd   [expr {$pitch + $x_rail}]

device XMNEI sky130_fd_pr__nfet_01v8 $x_inv $y_inv_n {w 0.42 l 0.15 nf 1 m 1 guard 1 viagb 100}
device XMPEI sky130_fd_pr__pfet_01v8 $x_inv $y_inv_p {w 0.84 l 0.15 nf 1 m 1 guard 1 viagt 100}

# gate column between the two pads, far pads widened to the metal 1 minimum area
rect m1 [expr {$x_inv - 0.145}] [expr {$y_inv_n + 0.37}] [expr {$x_inv + 0.145}] [expr {$y_inv_p - 0.625}]
rect m1 [expr {$x_inv - 0.25}] [expr {$y_inv_n - 0.6}] [expr {$x_inv + 0.25}] [expr {$y_inv_n - 0.37}]
rect m1 [expr {$x_inv - 0.25}] [expr {$y_inv_p + 0.625}] [expr {$x_inv + 0.25}] [expr {$y_inv_p + 0.855}]
via1 $x_inv $y_en
rect m2 [expr {$x_inv - 0.16}] [expr {$y_en - 0.15}] [expr {$x_en + 0.185}] [expr {$y_en + 0.15}]
via2 $x_en $y_en
via2 $x_en $y_ps
vertical $x_en $y_ps $y_en
pin en m2 [expr {$x_inv + 0.4}] [expr {$y_en - 0.15}] [expr {$x_inv + 0.8}] [expr {$y_en + 0.15}]

# enb: drains joined by a metal 2 jog left of the gate column
set xj [expr {$x_inv - 0.8}]
via1 [expr {$x_inv - 0.22}] $y_inv_n
via1 [expr {$x_inv - 0.22}] $y_inv_p
foreach y [list $y_inv_n $y_inv_p] {
    foreach x [list [expr {$x_inv - 0.22}] [expr {$x_inv + 0.22}]] {
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}
rect m2 [expr {$xj - 0.13}] [expr {$y_inv_n - 0.15}] [expr {$x_inv - 0.09}] [expr {$y_inv_n + 0.15}]
rect m2 [expr {$xj - 0.13}] [expr {$y_inv_p - 0.15}] [expr {$x_inv - 0.09}] [expr {$y_inv_p + 0.15}]
rect m2 [expr {$xj - 0.13}] [expr {$y_inv_n - 0.15}] [expr {$xj + 0.13}] [expr {$y_inv_p + 0.15}]
rect m2 [expr {$x_enb - 0.185}] [expr {$y_en - 0.15}] [expr {$xj + 0.13}] [expr {$y_en + 0.15}]
via2 $x_enb $y_en
via2 $x_enb $y_ns
vertical $x_enb $y_ns $y_en

# sources: NMOS to its ring and the vss vertical, PMOS to the vdd vertical of column 1
via1 [expr {$x_inv + 0.22}] $y_inv_n
rect via1 [expr {$x_inv + 0.09}] [expr {$y_inv_n - 1.125}] [expr {$x_inv + 0.35}] [expr {$y_inv_n - 0.865}]
rect m1 [expr {$x_inv + 0.06}] [expr {$y_inv_n - 1.125}] [expr {$x_inv + 0.38}] [expr {$y_inv_n - 0.865}]
rect m2 [expr {$x_inv + 0.09}] [expr {$y_inv_n - 1.155}] [expr {$x_inv + 0.35}] [expr {$y_inv_n + 0.15}]
via1 [expr {$x_inv + 0.22}] $y_inv_p
rect m2 [expr {$x_inv + 0.09}] [expr {$y_inv_p - 0.15}] [expr {$x_vdd + 0.185}] [expr {$y_inv_p + 0.15}]
via2 $x_vdd $y_inv_p
rect m1 [expr {$x_inv + 0.5}] [expr {$y_inv_p + 1.135}] [expr {$x_vdd + 0.2}] [expr {$y_inv_p + 1.365}]
tie $x_vdd [expr {$y_inv_p + 1.25}]
vertical $x_vdd [expr {[lindex $y_pj end] + 1.83}] [expr {$y_inv_p + 1.25}]

# vss for the NMOS source: a metal 3 vertical up the right edge of column 2 from the
# vss rail, so the source does not rely on the substrate alone
set x_vss [expr {2 * $pitch + $x_hold + 1.0}]
set y_vss [expr {$y_inv_n - 1.0}]
tie $x_vss [expr {$y_n - 1.935}]
via2 $x_vss $y_vss
vertical $x_vss [expr {$y_n - 1.935}] $y_vss
rect m2 [expr {$x_inv + 0.09}] [expr {$y_vss - 0.15}] [expr {$x_vss + 0.185}] [expr {$y_vss + 0.15}]

# ------------------------------------------------------------------------------
# Injection references and rail capacitor
# ------------------------------------------------------------------------------
# The vpi diode MPD and its gate capacitor MCPI sit above the vpi rail on column 4,
# the vni pair below the vni rail. Column 4's vpi, vni, vdd and vss verticals run on
# into them.

set x_ref  [expr {4 * $pitch + 3.0}]
set x_cap  [expr {4 * $pitch + 8.9}]
set x_refg [expr {4 * $pitch + $x_gate}]
set x_refr [expr {4 * $pitch + $x_rail}]
set y_pd   41.0
set y_pc   40.0
set y_nd   -24.4
set y_nc   -22.9

device XMPD sky130_fd_pr__pfet_01v8 $x_ref $y_pd {w 2 l 0.15 nf 8 m 1 guard 1 viagt 100}
rect m2 [expr {$x_ref - 2.1}] [expr {$y_pd - 0.6}] [expr {$x_ref + 2.1}] [expr {$y_pd - 0.3}]
rect m2 [expr {$x_ref - 2.1}] [expr {$y_pd + 0.3}] [expr {$x_ref + 2.1}] [expr {$y_pd + 0.6}]
for {set i 0} {$i <= 8} {incr i} {
    via1 [expr {$x_ref + ($i - 4) * $s_pitch}] [expr {$y_pd + ($i % 2 ? 0.45 : -0.45)}]
}
rect m1 [expr {$x_ref - 2.065}] [expr {$y_pd - 1.545}] [expr {$x_ref + 2.065}] [expr {$y_pd - 1.205}]
rect m1 [expr {$x_ref - 2.065}] [expr {$y_pd + 1.205}] [expr {$x_ref + 2.065}] [expr {$y_pd + 1.545}]
gatestack $x_refg [expr {$y_pd - 1.375}]
gatestack $x_refg [expr {$y_pd + 1.375}]
via2 $x_refg [expr {$y_pd - 0.45}]
via2 $x_refg $y_vpi
vertical $x_refg $y_vpi [expr {$y_pd + 1.375}]
via2 $x_refr [expr {$y_pd + 0.45}]
tie $x_refr [expr {$y_pd + 1.83}]
vertical $x_refr [expr {[lindex $y_pj end] + 1.83}] [expr {$y_pd + 1.83}]

# MOS capacitors: source and drain strips strapped on metal 2 up to the ring tap
device XMCPI sky130_fd_pr__pfet_01v8 $x_cap $y_pc {w 4 l 4 nf 1 m 1 guard 1 viagt 100}
device XMCNI sky130_fd_pr__nfet_01v8 $x_cap $y_nc {w 4 l 4 nf 1 m 1 guard 1 viagb 100}
foreach {y ring} [list $y_pc 2.83 $y_nc -2.785] {
    foreach x [list [expr {$x_cap - 2.145}] [expr {$x_cap + 2.145}]] {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x_cap - 2.305}] [expr {$y - 0.16}] [expr {$x_cap + 2.305}] [expr {$y + 0.16}]
    set xt [expr {$x_cap + 2.145}]
    set yt [expr {$y + $ring}]
    rect m1 [expr {$xt - 0.16}] [expr {$yt - 0.13}] [expr {$xt + 0.16}] [expr {$yt + 0.13}]
    rect via1 [expr {$xt - 0.13}] [expr {$yt - 0.13}] [expr {$xt + 0.13}] [expr {$yt + 0.13}]
    rect m2 [expr {$xt - 0.13}] [expr {min($y, $yt) - 0.16}] [expr {$xt + 0.13}] [expr {max($y, $yt) + 0.16}]
}

# capacitor gates: the near gate pad runs straight onto the rail on metal 2
foreach {yg yr} [list [expr {$y_pc - 2.32}] $y_vpi [expr {$y_nc + 2.275}] $y_vni] {
    rect m1 [expr {$x_cap - 0.16}] [expr {$yg - 0.13}] [expr {$x_cap + 0.16}] [expr {$yg + 0.13}]
    rect via1 [expr {$x_cap - 0.13}] [expr {$yg - 0.13}] [expr {$x_cap + 0.13}] [expr {$yg + 0.13}]
    rect m2 [expr {$x_cap - 0.16}] [expr {min($yg, $yr) - 0.16}] [expr {$x_cap + 0.16}] [expr {max($yg, $yr) + 0.16}]
}
rect m1 $x_ref [expr {$y_pd + 1.715}] $x_cap [expr {$y_pd + 1.945}]

device XMND sky130_fd_pr__nfet_01v8 $x_ref $y_nd {w 1 l 0.15 nf 8 m 1 guard 1 viagb 100}
rect m2 [expr {$x_ref - 2.1}] [expr {$y_nd + 0.07}] [expr {$x_ref + 2.1}] [expr {$y_nd + 0.37}]
rect m2 [expr {$x_ref - 2.1}] [expr {$y_nd - 0.37}] [expr {$x_ref + 2.1}] [expr {$y_nd - 0.07}]
for {set i 0} {$i <= 8} {incr i} {
    via1 [expr {$x_ref + ($i - 4) * $s_pitch}] [expr {$y_nd + ($i % 2 ? -0.22 : 0.22)}]
}
rect m1 [expr {$x_ref - 2.065}] [expr {$y_nd - 1.0}] [expr {$x_ref + 2.065}] [expr {$y_nd - 0.66}]
rect m1 [expr {$x_ref - 2.065}] [expr {$y_nd + 0.66}] [expr {$x_ref + 2.065}] [expr {$y_nd + 1.0}]
gatestack $x_refg [expr {$y_nd - 0.83}]
gatestack $x_refg [expr {$y_nd + 0.83}]
via2 $x_refg [expr {$y_nd + 0.22}]
via2 $x_refg $y_vni
vertical $x_refg $y_vni [expr {$y_nd - 0.83}]
via2 $x_refr [expr {$y_nd - 0.22}]
tie $x_refr [expr {$y_nd - 1.285}]
vertical $x_refr [expr {[lindex $y_nj end] - 1.285}] [expr {$y_nd - 1.285}]
rect m1 $x_ref [expr {$y_nd - 1.4}] $x_cap [expr {$y_nd - 1.17}]

# one well over the vpi pair, merged with the PMOS row well
rect nwell [expr {$x_ref - 2.8}] [expr {[lindex $y_pj end] + 2.0}] [expr {$x_cap + 3.2}] [expr {$y_pd + 2.1}]

# XCR: vbot on the bottom plate (metal 3, widened below the cap for the vias), vtop on
# the top plate through a metal 4 tab. The tab's metal 3 landing is kept 1.34 um from the
# cap (capm.11).
set x_mim 70.0
set y_mim 5.6
device XCR sky130_fd_pr__cap_mim_m3_1 $x_mim $y_mim {w 16 l 16}
rect m3 [expr {$x_mim - 8.93}] [expr {$y_n - 3.05}] [expr {$x_mim + 8.93}] [expr {$y_mim - 8.2}]
for {set x [expr {$x_mim - 8.0}]} {$x <= $x_mim + 8.0} {set x [expr {$x + 1.0}]} {
    via2 $x [expr {$y_n - 2.75}]
}
rect m4 [expr {$x_mim - 2.0}] [expr {$y_mim + 7.0}] [expr {$x_mim + 2.0}] [expr {$y_mim + 10.1}]
set y_tab [expr {$y_mim + 9.7}]
rect m3 [expr {$x_mim - 0.25}] [expr {$y_tab - 0.25}] [expr {$x_mim + 0.25}] [expr {$y_tab + 0.25}]
rect via3 [expr {$x_mim - 0.16}] [expr {$y_tab - 0.16}] [expr {$x_mim + 0.16}] [expr {$y_tab + 0.16}]
via2 $x_mim $y_tab
rect m2 [expr {$x_mim - 0.185}] [expr {$y_p + 3.4}] [expr {$x_mim + 0.185}] [expr {$y_tab + 0.14}]
# ------------------------------------------------------------------------------
# Current DAC, NMOS half
# ------------------------------------------------------------------------------
# Each leg is a row of mirror fingers (L, gate vbn) under a row of its switch (W) and
# dump (D) fingers, at most 64 units a row. The w 0.5 units are too short for two
# straps across the diffusion, so every strip takes one via at the middle and a metal
# 2 stub: drains up, sources down, to straps between the rows. Gates leave on metal 2
# to a bus of metal 3 lines left of the core. The column verticals bring vss (x0 +
# 4.2), vbot (x0 + 5.79, columns 0 to 3) and vdd (x0 + 6.9, columns 4 to 7) down.

set dac_rows    64
set dac_h       2.6
set dac_top     -28.5
set x_leg       1.0
set x_dump      33.4
set x_nl        66.0

set x_vpil -21.2
set x_vnil 80.0

# bus lines, from the core outwards
set bus_names {vbn b0 b1 b2 d9 d8 d7 d6 d5 d4 d3 d9_b d8_b d7_b d6_b d5_b d4_b d3_b vbp b0_b b1_b b2_b \
                d2 d1 d0 d2_b d1_b d0_b}
set i 0
foreach name $bus_names {
    set bus($name) [expr {-1.6 - 0.7 * $i}]
    incr i
}

# A row of fingers with comb straps: every strip takes a via1 at the row centre, the
# drains (even strips) a stub up to y_up and the sources a stub down to y_down. The
# gate rows are strapped and joined by a metal 1 column 0.5 um outside the end strip
# on the given side, with a metal 2 tap at the row centre. flip sends the drains down
# instead. The guard ring takes its metal 1 at the bottom unless told. Returns the last
# strip x.
proc comb {name type w l nf x y y_up y_down side {flip 0} {guard viagb}} {
    set pitch [expr {$l < 0.26 ? 0.48 : $l + 0.29}]
    set kind [string range $type 13 16]
    set pad_lo [expr {$w / 2 + ($kind eq "nfet" ? 0.16 : 0.205)}]
    set pad_hi [expr {$pad_lo + 0.23}]
    set xc [expr {$x + $nf * $pitch / 2}]
    device $name $type $xc $y [list w $w l $l nf $nf m 1 guard 1 $guard 100]

    set x_end [expr {$x + $nf * $pitch}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x + $i * $pitch}]
        via1 $xi $y
        if {($i + $flip) % 2 == 0} {
            rect m2 [expr {$xi - 0.13}] [expr {$y - 0.16}] [expr {$xi + 0.13}] [expr {$y_up + 0.15}]
        } else {
            rect m2 [expr {$xi - 0.13}] [expr {$y_down - 0.15}] [expr {$xi + 0.13}] [expr {$y + 0.16}]
        }
    }

    set xj [expr {$side eq "left" ? $x - 0.5 : $x_end + 0.5}]
    set x1 [expr {min($x, $xj - 0.145)}]
    set x2 [expr {max($x_end, $xj + 0.145)}]
    rect m1 $x1 [expr {$y + $pad_lo}] $x2 [expr {$y + $pad_hi}]
    rect m1 $x1 [expr {$y - $pad_hi}] $x2 [expr {$y - $pad_lo}]
    rect m1 [expr {$xj - 0.145}] [expr {$y - $pad_hi}] [expr {$xj + 0.145}] [expr {$y + $pad_hi}]
    via1 $xj $y
    rect m2 [expr {$xj - 0.13}] [expr {$y - 0.16}] [expr {$xj + 0.13}] [expr {$y + 0.16}]
    return $x_end
}

# guard ring metal 1 at (x, y) onto the strap at y_strap below it
proc ringtie {x y y_strap} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] $y_strap [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# metal 2 from (x, y) to a bus line, with the via2 on the line
proc tobus {x y line} {
    global bus
    set xb $bus($line)
    rect m2 [expr {$xb - 0.185}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    via2 $xb $y
}

# A series stack of n single-finger mirror units, element 0 on the right with its
# source stub down to y_down and the last on the left with its drain stub up to y_up.
# Each drain meets the next source on metal 2 at the row centre, and one pair of gate
# straps runs the whole row to a joint on the left. Returns the right end strip x.
proc stackrow {prefix type w n x y y_up y_down} {
    set kind [string range $type 13 16]
    set pad_lo [expr {$w / 2 + ($kind eq "nfet" ? 0.16 : 0.205)}]
    set pad_hi [expr {$pad_lo + 0.23}]
    set step 2.4
    for {set i 0} {$i < $n} {incr i} {
        set xc [expr {$x + 0.395 + $step * ($n - 1 - $i)}]
        device ${prefix}_$i $type $xc $y [list w $w l 0.5 nf 1 m 1 guard 1 viagb 100]
        via1 [expr {$xc - 0.395}] $y
        via1 [expr {$xc + 0.395}] $y
        if {$i > 0} {
            rect m2 [expr {$xc + 0.265}] [expr {$y - 0.16}] [expr {$xc + $step - 0.265}] [expr {$y + 0.16}]
        }
    }
    set x_right [expr {$x + 0.79 + $step * ($n - 1)}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y_up + 0.15}]
    rect m2 [expr {$x_right - 0.13}] [expr {$y_down - 0.15}] [expr {$x_right + 0.13}] [expr {$y + 0.16}]
    set xj [expr {$x - 0.5}]
    rect m1 [expr {$xj - 0.145}] [expr {$y + $pad_lo}] $x_right [expr {$y + $pad_hi}]
    rect m1 [expr {$xj - 0.145}] [expr {$y - $pad_hi}] $x_right [expr {$y - $pad_lo}]
    rect m1 [expr {$xj - 0.145}] [expr {$y - $pad_hi}] [expr {$xj + 0.145}] [expr {$y + $pad_hi}]
    via1 $xj $y
    rect m2 [expr {$xj - 0.13}] [expr {$y - 0.16}] [expr {$xj + 0.13}] [expr {$y + 0.16}]
    return $x_right
}

# legs: name, units, switch gate, dump gate (none for the base and the bands) and the
# length of the mirror stack for the bits below one unit
set legs {
    {base  120 vdd -    1}
    {band0  64 b0  -    1}
    {band1 128 b1  -    1}
    {band2 256 b2  -    1}
    {dac9   64 d9 d9_b  1}
    {dac8   32 d8 d8_b  1}
    {dac7   16 d7 d7_b  1}
    {dac6    8 d6 d6_b  1}
    {dac5    4 d5 d5_b  1}
    {dac4    2 d4 d4_b  1}
    {dac3    1 d3 d3_b  1}
    {d2      1 d2 d2_b  2}
    {d1      1 d1 d1_b  4}
    {d0      1 d0 d0_b  8}
}

set j 0
foreach leg $legs {
    lassign $leg leg_name units gate_w gate_d stack
    set rows [expr {($units + $dac_rows - 1) / $dac_rows}]
    set per  [expr {$units / $rows}]
    set first_nl {}
    for {set r 0} {$r < $rows} {incr r} {
        set suffix [expr {$rows > 1 ? "_$r" : ""}]
        set y_top [expr {$dac_top - 3 * $dac_h * $j}]
        set y_b   [expr {$y_top - $dac_h / 2}]
        set y_nl  [expr {$y_top - $dac_h}]
        set y_a   [expr {$y_top - 1.5 * $dac_h}]
        set y_vss [expr {$y_top - 2 * $dac_h}]
        set y_gap [expr {$y_top + $dac_h / 2}]

        if {$stack > 1} {
            set l_end [stackrow XMNL_$leg_name sky130_fd_pr__nfet_01v8 0.5 $stack $x_leg $y_a $y_nl $y_vss]
            ringtie [expr {$l_end + 0.2}] [expr {$y_a - 1.035}] $y_vss
        } else {
            set l_end [comb XMNL_$leg_name$suffix sky130_fd_pr__nfet_01v8 0.5 0.5 $per $x_leg $y_a $y_nl $y_vss left]
            ringtie [expr {$x_leg + 0.24}] [expr {$y_a - 1.035}] $y_vss
        }
        tobus [expr {$x_leg - 0.5}] $y_a vbn
        if {$gate_w eq "vdd"} {
            set w_end [comb XMNW_$leg_name$suffix sky130_fd_pr__nfet_01v8 0.5 0.15 $per $x_leg $y_b $y_top $y_nl right]
            set xj [expr {$w_end + 0.5}]
            rect m2 [expr {$xj - 0.13}] $y_b [expr {$xj + 0.13}] [expr {$y_top + 0.15}]
            set vdd_from [expr {$xj - 0.13}]
            set vdd_to 60.13
            set nl_end $l_end
        } elseif {$gate_d eq "-"} {
            set w_end [comb XMNW_$leg_name$suffix sky130_fd_pr__nfet_01v8 0.5 0.15 $per $x_leg $y_b $y_top $y_nl left]
            tobus [expr {$x_leg - 0.5}] $y_b $gate_w
            set vdd_from {}
            set nl_end [expr {max($l_end, $w_end)}]
        } else {
            set w_end [comb XMNW_$leg_name$suffix sky130_fd_pr__nfet_01v8 0.5 0.15 $per $x_leg $y_b $y_top $y_nl left]
            tobus [expr {$x_leg - 0.5}] $y_b $gate_w
            set d_end [comb XMND_$leg_name$suffix sky130_fd_pr__nfet_01v8 0.5 0.15 $per $x_dump $y_b $y_top $y_nl left]
            set xj [expr {$x_dump - 0.5}]
            rect m2 [expr {$xj - 0.13}] $y_b [expr {$xj + 0.13}] [expr {$y_gap + 0.15}]
            tobus $xj $y_gap $gate_d
            set vdd_from [expr {$x_dump - 0.13}]
            set vdd_to [expr {max($d_end, 60.0) + 0.13}]
            set nl_end [expr {max($l_end, $d_end)}]
        }

        # straps: vbot and vdd on top, nl between the rows, vss below
        set w_strap [expr {max($w_end, 28.6) + 0.13}]
        rect m2 [expr {$x_leg - 0.13}] [expr {$y_top - 0.15}] $w_strap [expr {$y_top + 0.15}]
        if {$vdd_from ne ""} {
            rect m2 $vdd_from [expr {$y_top - 0.15}] $vdd_to [expr {$y_top + 0.15}]
        }
        rect m2 [expr {$x_leg - 0.13}] [expr {$y_nl - 0.15}] [expr {$nl_end + 0.13}] [expr {$y_nl + 0.15}]
        rect m2 [expr {$x_leg - 0.13}] [expr {$y_vss - 0.15}] 60.13 [expr {$y_vss + 0.15}]
        for {set c 0} {$c < 8} {incr c} {
            set x0 [expr {$c * $pitch}]
            via2 [expr {$x0 + $x_rail}] $y_vss
            if {$c < 4} {
                via2 [expr {$x0 + $x_cross}] $y_top
            } elseif {$vdd_from ne ""} {
                via2 [expr {$x0 + $x_hold + 1.0}] $y_top
            }
        }

        # rows of one leg share nl through a metal 3 line at the right
        if {$rows > 1} {
            rect m2 [expr {$nl_end + 0.13}] [expr {$y_nl - 0.15}] [expr {$x_nl + 0.185}] [expr {$y_nl + 0.15}]
            via2 $x_nl $y_nl
            if {$r > 0} { vertical $x_nl $first_nl $y_nl } else { set first_nl $y_nl }
        }
        incr j
    }
    set x_nl [expr {$x_nl + 0.7}]
}
set dac_bottom [expr {$dac_top - 3 * $dac_h * ($j - 1) - 2 * $dac_h}]

# column verticals down into the DAC, bus lines and their pins
for {set c 0} {$c < 8} {incr c} {
    set x0 [expr {$c * $pitch}]
    vertical [expr {$x0 + $x_rail}] [expr {[lindex $y_nj end] - 1.285}] $dac_bottom
    if {$c < 4} {
        via2 [expr {$x0 + $x_cross}] [expr {$y_n - 2.7}]
        vertical [expr {$x0 + $x_cross}] [expr {$y_n - 2.7}] [expr {$dac_bottom + 2 * $dac_h}]
    } else {
        tie [expr {$x0 + $x_hold + 1.0}] [expr {$y_p + 2.98}]
        vertical [expr {$x0 + $x_hold + 1.0}] [expr {$y_p + 2.98}] [expr {$dac_bottom + 2 * $dac_h}]
    }
}

# ------------------------------------------------------------------------------
# Current DAC, PMOS half
# ------------------------------------------------------------------------------
# The PMOS legs stack upwards above the en inverter with the same combs, the dump on
# the left and the switch on the right. The column verticals bring vdd (x0 + 4.2),
# vtop (x0 + 5.79, columns 4 to 7) and vss (x0 + 6.9, columns 2 and 3) up.

set dac_hp      3.7
set dac_pbase   47.0
set x_nl        66.0

# legs: name, units, switch gate, dump gate
set plegs {
    {base  120 vss  -  1}
    {band0  64 b0_b -  1}
    {band1 128 b1_b -  1}
    {band2 256 b2_b -  1}
    {dac9   64 d9_b d9 1}
    {dac8   32 d8_b d8 1}
    {dac7   16 d7_b d7 1}
    {dac6    8 d6_b d6 1}
    {dac5    4 d5_b d5 1}
    {dac4    2 d4_b d4 1}
    {dac3    1 d3_b d3 1}
    {d2      1 d2_b d2 2}
    {d1      1 d1_b d1 4}
    {d0      1 d0_b d0 8}
}

set j 0
foreach leg $plegs {
    lassign $leg leg_name units gate_w gate_d stack
    set rows [expr {($units + $dac_rows - 1) / $dac_rows}]
    set per  [expr {$units / $rows}]
    for {set r 0} {$r < $rows} {incr r} {
        set suffix [expr {$rows > 1 ? "_$r" : ""}]
        set y_a   [expr {$dac_pbase + 3 * $dac_hp * $j}]
        set y_vdd [expr {$y_a - $dac_hp / 2}]
        set y_pl  [expr {$y_a + $dac_hp / 2}]
        set y_b   [expr {$y_a + $dac_hp}]
        set y_top [expr {$y_a + 1.5 * $dac_hp}]
        set y_gap [expr {$y_a + 2 * $dac_hp}]

        if {$stack > 1} {
            set l_end [stackrow XMPL_$leg_name sky130_fd_pr__pfet_01v8 1.5 $stack $x_leg $y_a $y_pl $y_vdd]
            ringtie [expr {$l_end + 0.2}] [expr {$y_a - 1.58}] $y_vdd
        } else {
            set l_end [comb XMPL_$leg_name$suffix sky130_fd_pr__pfet_01v8 1.5 0.5 $per $x_leg $y_a $y_pl $y_vdd left]
            ringtie [expr {$x_leg + 0.24}] [expr {$y_a - 1.58}] $y_vdd
        }
        tobus [expr {$x_leg - 0.5}] $y_a vbp

        set w_end [comb XMPW_$leg_name$suffix sky130_fd_pr__pfet_01v8 1.5 0.15 $per $x_dump $y_b $y_top $y_pl left]
        set xj [expr {$x_dump - 0.5}]
        if {$gate_w eq "vss"} {
            rect m2 [expr {$xj - 0.13}] $y_b [expr {$xj + 0.13}] [expr {$y_top + 0.15}]
            set vss_to [expr {$xj + 0.13}]
        } else {
            rect m2 [expr {$xj - 0.13}] $y_b [expr {$xj + 0.13}] [expr {$y_gap + 0.15}]
            tobus $xj $y_gap $gate_w
            set vss_to {}
        }
        set pl_end [expr {max($l_end, $w_end)}]
        if {$gate_d ne "-"} {
            set d_end [comb XMPD_$leg_name$suffix sky130_fd_pr__pfet_01v8 1.5 0.15 $per $x_leg $y_b $y_top $y_pl left]
            tobus [expr {$x_leg - 0.5}] $y_b $gate_d
            set vss_to [expr {max($d_end, 29.6) + 0.13}]
        }

        # straps: vss and vtop on top, pl between the rows, vdd below
        if {$vss_to ne ""} {
            rect m2 [expr {$x_leg - 0.13}] [expr {$y_top - 0.15}] $vss_to [expr {$y_top + 0.15}]
        }
        rect m2 [expr {$x_dump - 0.13}] [expr {$y_top - 0.15}] [expr {max($w_end, 60.0) + 0.13}] [expr {$y_top + 0.15}]
        rect m2 [expr {$x_leg - 0.13}] [expr {$y_pl - 0.15}] [expr {$pl_end + 0.13}] [expr {$y_pl + 0.15}]
        rect m2 [expr {$x_leg - 0.13}] [expr {$y_vdd - 0.15}] 60.13 [expr {$y_vdd + 0.15}]
        for {set c 0} {$c < 8} {incr c} {
            set x0 [expr {$c * $pitch}]
            via2 [expr {$x0 + $x_rail}] $y_vdd
            if {$c >= 4} { via2 [expr {$x0 + $x_cross}] $y_top }
            if {($c == 2 || $c == 3) && $vss_to ne ""} { via2 [expr {$x0 + $x_hold + 1.0}] $y_top }
        }

        if {$rows > 1} {
            rect m2 [expr {$pl_end + 0.13}] [expr {$y_pl - 0.15}] [expr {$x_nl + 0.185}] [expr {$y_pl + 0.15}]
            via2 $x_nl $y_pl
            if {$r > 0} { vertical $x_nl $first_pl $y_pl } else { set first_pl $y_pl }
        }
        incr j
    }
    set x_nl [expr {$x_nl + 0.7}]
}
set dac_ptop [expr {$dac_pbase + 3 * $dac_hp * ($j - 1) + 2 * $dac_hp}]

for {set c 0} {$c < 8} {incr c} {
    set x0 [expr {$c * $pitch}]
    vertical [expr {$x0 + $x_rail}] [expr {[lindex $y_pj end] + 1.83}] [expr {$dac_ptop - 2 * $dac_hp}]
    if {$c >= 4} {
        via2 [expr {$x0 + $x_cross}] [expr {$y_p + 3.7}]
        vertical [expr {$x0 + $x_cross}] [expr {$y_p + 3.7}] [expr {$dac_ptop - $dac_hp / 2}]
    }
}
vertical $x_vss $y_vss [expr {$dac_ptop - $dac_hp / 2}]
set x_vss3 [expr {3 * $pitch + $x_hold + 1.0}]
tie $x_vss3 [expr {$y_n - 1.935}]
vertical $x_vss3 [expr {$y_n - 1.935}] [expr {$dac_ptop - $dac_hp / 2}]
rect nwell -0.8 [expr {$dac_pbase - 2.0}] [expr {$x_nl + 0.5}] [expr {$dac_ptop + 0.5}]

# ------------------------------------------------------------------------------
# Injection reference copies, PMOS
# ------------------------------------------------------------------------------
# Above the PMOS DAC, mirrored: the switches drain into vni, which comes up a metal 3
# line right of the capacitor from the vni rail.

set prefs {
    {base   5 vss  -  1}
    {band0  6 b0_b -  1}
    {band1 12 b1_b -  1}
    {band2 27 b2_b -  1}
    {dac9   6 d9_b d9 1}
    {dac8   3 d8_b d8 1}
    {dac7   3 d7_b d7 2}
    {dac6   3 d6_b d6 4}
}

set y_low [expr {$dac_ptop + $dac_hp / 2}]
foreach leg $prefs {
    lassign $leg leg_name units gate_w gate_d stack
    set y_vdd $y_low

    set l_end 0
    for {set e 0} {$e < $stack} {incr e} {
        set name [expr {$stack > 1 ? "XMPR_${leg_name}_$e" : "XMPR_$leg_name"}]
        set y_row  [expr {$y_vdd + $dac_hp / 2 + $dac_hp * $e}]
        set y_up   [expr {$y_vdd + $dac_hp * ($e + 1)}]
        set y_down [expr {$y_vdd + $dac_hp * $e}]
        set l_end [comb $name sky130_fd_pr__pfet_01v8 1.5 0.5 $units $x_leg $y_row $y_up $y_down left]
        tobus [expr {$x_leg - 0.5}] $y_row vbp
        if {$e < $stack - 1} {
            rect m2 [expr {$x_leg - 0.13}] [expr {$y_up - 0.15}] [expr {$l_end + 0.13}] [expr {$y_up + 0.15}]
        }
    }
    ringtie [expr {$x_leg + 0.24}] [expr {$y_vdd + $dac_hp / 2 - 1.58}] $y_vdd
    set y_pr  [expr {$y_vdd + $dac_hp * $stack}]
    set y_b   [expr {$y_pr + $dac_hp / 2}]
    set y_top [expr {$y_pr + $dac_hp}]
    set y_gap [expr {$y_top + $dac_hp / 2}]

    set w_end [comb XMPRW_$leg_name sky130_fd_pr__pfet_01v8 1.5 0.15 $units $x_dump $y_b $y_top $y_pr left]
    set xj [expr {$x_dump - 0.5}]
    if {$gate_w eq "vss"} {
        rect m2 [expr {$xj - 0.13}] $y_b [expr {$xj + 0.13}] [expr {$y_top + 0.15}]
        set vss_to [expr {$xj + 0.13}]
    } else {
        rect m2 [expr {$xj - 0.13}] $y_b [expr {$xj + 0.13}] [expr {$y_gap + 0.15}]
        tobus $xj $y_gap $gate_w
        set vss_to {}
    }
    set pr_end [expr {max($l_end, $w_end)}]
    if {$gate_d ne "-"} {
        set d_end [comb XMPRD_$leg_name sky130_fd_pr__pfet_01v8 1.5 0.15 $units $x_leg $y_b $y_top $y_pr left]
        tobus [expr {$x_leg - 0.5}] $y_b $gate_d
        set vss_to [expr {max($d_end, 29.6) + 0.13}]
    }

    # straps: vss on the left, vni out to its line on the right, pr, vdd
    if {$vss_to ne ""} {
        rect m2 [expr {$x_leg - 0.13}] [expr {$y_top - 0.15}] $vss_to [expr {$y_top + 0.15}]
    }
    rect m2 [expr {$x_dump - 0.13}] [expr {$y_top - 0.15}] [expr {$x_vnil + 0.185}] [expr {$y_top + 0.15}]
    via2 $x_vnil $y_top
    rect m2 [expr {$x_leg - 0.13}] [expr {$y_pr - 0.15}] [expr {$pr_end + 0.13}] [expr {$y_pr + 0.15}]
    rect m2 [expr {$x_leg - 0.13}] [expr {$y_vdd - 0.15}] 60.13 [expr {$y_vdd + 0.15}]
    for {set c 0} {$c < 8} {incr c} {
        set x0 [expr {$c * $pitch}]
        via2 [expr {$x0 + $x_rail}] $y_vdd
        if {($c == 2 || $c == 3) && $vss_to ne ""} { via2 [expr {$x0 + $x_hold + 1.0}] $y_top }
    }
    set last_vni $y_top
    set y_low [expr {$y_top + $dac_hp}]
}
set ref_ptop [expr {$y_low - $dac_hp / 2}]

for {set c 0} {$c < 8} {incr c} {
    set x0 [expr {$c * $pitch}]
    vertical [expr {$x0 + $x_rail}] [expr {$dac_ptop - 2 * $dac_hp}] [expr {$dac_ptop + $dac_hp / 2 + 1.0}]
    vertical [expr {$x0 + $x_rail}] [expr {$dac_ptop + $dac_hp / 2}] [expr {$last_vni - 2 * $dac_hp}]
}
vertical $x_vss [expr {$dac_ptop - $dac_hp / 2}] $last_vni
vertical $x_vss3 [expr {$dac_ptop - $dac_hp / 2}] $last_vni
rect nwell -0.8 [expr {$dac_ptop}] 64.0 [expr {$ref_ptop + 0.5}]

# vni rail out to its line
rect m2 [expr {$width - 0.2}] [expr {$y_vni - 0.15}] [expr {$x_vnil + 0.185}] [expr {$y_vni + 0.15}]
via2 $x_vnil $y_vni
vertical $x_vnil $y_vni $last_vni


# ------------------------------------------------------------------------------
# Injection reference copies, NMOS
# ------------------------------------------------------------------------------
# Below the DAC, the same combs with the switches draining into vpi, which comes down a
# metal 3 line left of the bus from the vpi rail. A mirror stack takes one row an element,
# element 0 (source vss) at the bottom.

set nrefs {
    {base   5 vdd -    1}
    {band0  6 b0  -    1}
    {band1 12 b1  -    1}
    {band2 27 b2  -    1}
    {dac9   6 d9 d9_b  1}
    {dac8   3 d8 d8_b  1}
    {dac7   3 d7 d7_b  2}
    {dac6   3 d6 d6_b  4}
}

set y_top [expr {$dac_bottom - $dac_h}]
set first_vpi $y_top
foreach leg $nrefs {
    lassign $leg leg_name units gate_w gate_d stack
    set y_b  [expr {$y_top - $dac_h / 2}]
    set y_nr [expr {$y_top - $dac_h}]
    set y_gap [expr {$y_top + $dac_h / 2}]

    # mirror rows, top element first
    set l_end 0
    for {set r 0} {$r < $stack} {incr r} {
        set e [expr {$stack - 1 - $r}]
        set name [expr {$stack > 1 ? "XMNR_${leg_name}_$e" : "XMNR_$leg_name"}]
        set y_row  [expr {$y_top - $dac_h / 2 - $dac_h * ($r + 1)}]
        set y_up   [expr {$y_top - $dac_h * ($r + 1)}]
        set y_down [expr {$y_top - $dac_h * ($r + 2)}]
        set l_end [comb $name sky130_fd_pr__nfet_01v8 0.5 0.5 $units $x_leg $y_row $y_up $y_down left]
        tobus [expr {$x_leg - 0.5}] $y_row vbn
        if {$e > 0} {
            rect m2 [expr {$x_leg - 0.13}] [expr {$y_down - 0.15}] [expr {$l_end + 0.13}] [expr {$y_down + 0.15}]
        }
    }
    set y_vss [expr {$y_top - $dac_h * ($stack + 1)}]
    ringtie [expr {$x_leg + 0.24}] [expr {$y_vss + $dac_h / 2 - 1.035}] $y_vss

    # switch and dump
    if {$gate_w eq "vdd"} {
        set w_end [comb XMNRW_$leg_name sky130_fd_pr__nfet_01v8 0.5 0.15 $units $x_leg $y_b $y_top $y_nr right]
        set xj [expr {$w_end + 0.5}]
        rect m2 [expr {$xj - 0.13}] $y_b [expr {$xj + 0.13}] [expr {$y_top + 0.15}]
        set vdd_from [expr {$xj - 0.13}]
        set vdd_to 60.13
        set nr_end [expr {max($l_end, $w_end)}]
    } else {
        set w_end [comb XMNRW_$leg_name sky130_fd_pr__nfet_01v8 0.5 0.15 $units $x_leg $y_b $y_top $y_nr left]
        tobus [expr {$x_leg - 0.5}] $y_b $gate_w
        set vdd_from {}
        set nr_end [expr {max($l_end, $w_end)}]
    }
    if {$gate_d ne "-"} {
        set d_end [comb XMNRD_$leg_name sky130_fd_pr__nfet_01v8 0.5 0.15 $units $x_dump $y_b $y_top $y_nr left]
        set xj [expr {$x_dump - 0.5}]
        rect m2 [expr {$xj - 0.13}] $y_b [expr {$xj + 0.13}] [expr {$y_gap + 0.15}]
        tobus $xj $y_gap $gate_d
        set vdd_from [expr {$x_dump - 0.13}]
        set vdd_to [expr {max($d_end, 60.0) + 0.13}]
        set nr_end $d_end
    }

    # straps: vpi to the line on the left, vdd on the right, nr, vss
    rect m2 [expr {$x_vpil - 0.185}] [expr {$y_top - 0.15}] [expr {$w_end + 0.13}] [expr {$y_top + 0.15}]
    via2 $x_vpil $y_top
    if {$vdd_from ne ""} {
        rect m2 $vdd_from [expr {$y_top - 0.15}] $vdd_to [expr {$y_top + 0.15}]
    }
    rect m2 [expr {$x_leg - 0.13}] [expr {$y_nr - 0.15}] [expr {$nr_end + 0.13}] [expr {$y_nr + 0.15}]
    rect m2 [expr {$x_leg - 0.13}] [expr {$y_vss - 0.15}] 60.13 [expr {$y_vss + 0.15}]
    for {set c 0} {$c < 8} {incr c} {
        set x0 [expr {$c * $pitch}]
        via2 [expr {$x0 + $x_rail}] $y_vss
        if {$c >= 4 && $vdd_from ne ""} { via2 [expr {$x0 + $x_hold + 1.0}] $y_top }
    }
    set last_vpi $y_top
    set y_top [expr {$y_vss - $dac_h}]
}
set ref_bottom [expr {$y_top + $dac_h}]

for {set c 0} {$c < 8} {incr c} {
    set x0 [expr {$c * $pitch}]
    vertical [expr {$x0 + $x_rail}] $dac_bottom $ref_bottom
    if {$c >= 4} { vertical [expr {$x0 + $x_hold + 1.0}] [expr {$dac_bottom + 2 * $dac_h}] $last_vpi }
}

# vpi rail out to its line
rect m2 [expr {$x_vpil - 0.185}] [expr {$y_vpi - 0.15}] 0.2 [expr {$y_vpi + 0.15}]
via2 $x_vpil $y_vpi
vertical $x_vpil $y_vpi $last_vpi

# ------------------------------------------------------------------------------
# Bit inverters
# ------------------------------------------------------------------------------
# One inverter a code bit, in a column left of the bus: NMOS below, PMOS above, the
# drains meeting on one strap that runs to the bit_b line. vss and vdd come on two
# metal 3 lines from the DAC straps.

set x_bit   -30.0
set x_vssl  -33.0
set x_vddl  -33.7
set y_bit0  40.0

set bits {{b0 1} {b1 1} {b2 1} {d0 1} {d1 1} {d2 1} {d3 1} {d4 1} {d5 1} {d6 1} {d7 1} {d8 2} {d9 4}}
set y $y_bit0
foreach bit $bits {
    lassign $bit name nf
    set y_nmos $y
    set y_pmos [expr {$y + 3.2}]
    set y_out  [expr {$y + 1.35}]
    set y_low  [expr {$y - 1.35}]
    set y_high [expr {$y_pmos + 1.9}]
    set y_in   [expr {$y - 1.95}]

    set n_end [comb XMNI_$name sky130_fd_pr__nfet_01v8 0.42 0.15 $nf $x_bit $y_nmos $y_out $y_low left]
    set p_end [comb XMPI_$name sky130_fd_pr__pfet_01v8 0.84 0.15 $nf $x_bit $y_pmos $y_high $y_out left 1 viagt]
    ringtie [expr {$x_bit + 0.24}] [expr {$y_nmos - 0.995}] $y_low
    rect m1 [expr {$x_bit + 0.08}] [expr {$y_pmos + 1.12}] [expr {$x_bit + 0.4}] [expr {$y_pmos + 1.38}]
    rect via1 [expr {$x_bit + 0.11}] [expr {$y_pmos + 1.12}] [expr {$x_bit + 0.37}] [expr {$y_pmos + 1.38}]
    rect m2 [expr {$x_bit + 0.11}] [expr {$y_pmos + 1.09}] [expr {$x_bit + 0.37}] $y_high

    # straps: output to the bit_b line, supplies to their lines
    set end [expr {max($n_end, $p_end) + 0.13}]
    rect m2 [expr {$x_bit - 0.13}] [expr {$y_out - 0.15}] [expr {$bus(${name}_b) + 0.185}] [expr {$y_out + 0.15}]
    via2 $bus(${name}_b) $y_out
    rect m2 [expr {$x_vssl - 0.185}] [expr {$y_low - 0.15}] $end [expr {$y_low + 0.15}]
    via2 $x_vssl $y_low
    rect m2 [expr {$x_vddl - 0.185}] [expr {$y_high - 0.15}] $end [expr {$y_high + 0.15}]
    via2 $x_vddl $y_high

    # input: the two gate taps joined on metal 3, down to a metal 2 run to the bit line
    set xj [expr {$x_bit - 0.5}]
    via2 $xj $y_nmos
    via2 $xj $y_pmos
    via2 $xj $y_in
    vertical $xj $y_in $y_pmos
    rect m2 [expr {$xj - 0.185}] [expr {$y_in - 0.15}] [expr {$bus($name) + 0.185}] [expr {$y_in + 0.15}]
    via2 $bus($name) $y_in

    set y [expr {$y - 8.0}]
}
set y_bitlow [expr {$y + 8.0 - 1.95}]

# supply lines: vss from the vss strap of the fifth NMOS leg row, below the last
# inverter, and vdd from the first PMOS leg's strap
set y_tap [expr {$dac_top - 3 * $dac_h * 4 - 2 * $dac_h}]
vertical $x_vssl $y_tap [expr {$y_bit0 - 1.35}]
rect m2 [expr {$x_vssl - 0.185}] [expr {$y_tap - 0.15}] [expr {$x_leg - 0.13}] [expr {$y_tap + 0.15}]
via2 $x_vssl $y_tap
vertical $x_vddl $y_bitlow [expr {$dac_pbase - $dac_hp / 2}]
rect m2 [expr {$x_vddl - 0.185}] [expr {$dac_pbase - $dac_hp / 2 - 0.15}] [expr {$x_leg - 0.13}] [expr {$dac_pbase - $dac_hp / 2 + 0.15}]
via2 $x_vddl [expr {$dac_pbase - $dac_hp / 2}]

# bus lines over the whole height, pins at the bottom end
foreach name $bus_names {
    set xb $bus($name)
    vertical $xb $ref_ptop [expr {$ref_bottom - 1.0}]
    box values [um [expr {$xb - 0.17}]] [um [expr {$ref_bottom - 1.165}]] \
               [um [expr {$xb + 0.17}]] [um [expr {$ref_bottom - 0.5}]]
    label $name c m3
    if {![string match *_b $name]} { port make }
}

# ------------------------------------------------------------------------------
# Tracks, rails and wells
# ------------------------------------------------------------------------------

foreach node {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
    set y [track $node]
    rect m2 1.2 [expr {$y - 0.15}] [expr {$width - 1.2}] [expr {$y + 0.15}]
}

# vss and vdd on metal 1 over the guard ring contacts, vbot and vtop on metal 2
rect m1 0.2 [expr {$y_n - 2.2}] [expr {$width - 0.2}] [expr {$y_n - 1.67}]
rect m1 0.2 [expr {$y_p + 2.715}] [expr {$width - 0.2}] [expr {$y_p + 3.25}]
rect m2 0.2 [expr {$y_n - 3.0}] [expr {$x_mim + 8.3}] [expr {$y_n - 2.4}]
rect m2 0.2 [expr {$y_p + 3.4}] [expr {$x_mim + 0.185}] [expr {$y_p + 4.0}]

# one n-well over the PMOS row, so that neighbouring device wells merge
rect nwell -0.6 [expr {$y_p - 3.095}] $width [expr {[lindex $y_pj end] + 2.095}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach {name layer x y} [list vbot m2 0.6 [expr {$y_n - 2.7}] vtop m2 0.6 [expr {$y_p + 3.7}] \
        vpi m2 0.6 $y_vpi vni m2 0.6 $y_vni] {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

pin vss m1 0.2 [expr {$y_n - 2.2}] 1.0 [expr {$y_n - 1.67}]
pin vdd m1 0.2 [expr {$y_p + 2.715}] 1.0 [expr {$y_p + 3.25}]
foreach node {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
    set y [track $node]
    pin $node m2 1.2 [expr {$y - 0.15}] 1.5 [expr {$y + 0.15}]
}


# ------------------------------------------------------------------------------
# Output and checks
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write tiavo_ring.gds

drc style drc(full)
drc on
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "DRC errors: $errors"
drc count total
set report [open tiavo_ring.drc w]
foreach {rule boxes} [drc listall why] {
    puts $report "$rule: [llength $boxes]"
}
close $report

extract do local
extract all
ext2spice lvs
ext2spice -o tiavo_ring.spice tiavo_ring

select top cell
set b [box values]
puts [format "Bounding box: %.2f x %.2f um" \
        [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}] \
        [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]]

quit -noprompt
