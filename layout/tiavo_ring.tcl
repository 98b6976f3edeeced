# ==============================================================================
# tiavo_ring.tcl : ring oscillator layout, compact core
# ==============================================================================
# ph wiring budget: every capacitor on a ph node in the flattened, merged extraction
# (build/layout/tiavo_ring_merged.spice, to ground and coupling) sums to at most 17 fF,
# and the node-to-node spread stays under 1 fF. Most of it lies inside the cells (the
# devices' own strips, pads and straps); the channel tracks add about 4 fF.
# Run from the repository root in batch Magic (make layout).

set outdir build/layout
file mkdir $outdir
cd $outdir

drc off
snap internal
cellname rename (UNNAMED) tiavo_ring
load tiavo_ring
proc um {x} { return [expr {round($x * 200)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
# generated device: one definition per parameter set, placed with its own origin at (x, y)
array set devcache {}
proc dev {name type x y params {orient 0}} {
    global devcache
    set key "$type $params"
    if {![info exists devcache($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$type tmp_gen {*}$params
        select cell tmp_gen
        set devcache($key) [instance list celldef tmp_gen]
        delete
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $devcache($key) $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# via1 for a lane that carries it along x: no metal 2 grown across the lane
proc via1h {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.165}] [expr {$x + 0.17}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc stack {x y} { via1 $x $y; via2 $x $y }
proc vline {layer x y1 y2 {hw 0.17}} { rect $layer [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2 }
proc hline {layer y x1 x2 {hw 0.15}} { rect $layer $x1 [expr {$y - $hw}] $x2 [expr {$y + $hw}] }
proc ring_device {name type x y params} {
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
proc ring_comb {name type w l nf x y y_up y_down side {flip 0} {guard viagb}} {
    set pitch [expr {$l < 0.26 ? 0.48 : $l + 0.29}]
    set kind [string range $type 13 16]
    set pad_lo [expr {$w / 2 + ($kind eq "nfet" ? 0.16 : 0.205)}]
    set pad_hi [expr {$pad_lo + 0.23}]
    set xc [expr {$x + $nf * $pitch / 2}]
    ring_device $name $type $xc $y [list w $w l $l nf $nf m 1 guard 1 $guard 100]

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
proc ringtie {x y y_strap} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] $y_strap [expr {$x + 0.13}] [expr {$y + 0.16}]
}

set P 8.6
set Nb 3.25 ; set Nt 5.25
set Pb 7.0  ; set Pt 11.0
set xg 3.70 ; set xo 5.65 ; set xc 6.85
set xlp 0.45 ; set xln 1.2 ; set xen 2.655
# device centres in the cell: switch, hold, main, cross
set xs 0.805 ; set xh 2.415 ; set xm 4.825 ; set xx 7.395

set vias {viadrn -40 viasrc +40 guard 0 diffcov 50}
set p_nmain  [concat {w 2 l 0.3 nf 4 m 1 topc 0} $vias]
set p_ncross [concat {w 2 l 0.3 nf 2 m 1 topc 0} $vias]
set p_nsw    [concat {w 2 l 0.15 nf 2 m 1} $vias]
set p_pmain  [concat {w 4 l 0.35 nf 4 m 1 topc 0} $vias]
set p_pcross [concat {w 4 l 0.35 nf 2 m 1 topc 0} $vias]
set p_psw    [concat {w 4 l 0.15 nf 2 m 1} $vias]

# cell frame: column c, side 1 above the channel (a), -1 below it (b, turned 180)
proc X {x} { global col side P; return [expr {$side > 0 ? $col * $P + $x : ($col + 1) * $P - $x}] }
proc Y {y} { global side; return [expr {$side * $y}] }
proc crect {layer x1 y1 x2 y2} { rect $layer [X $x1] [Y $y1] [X $x2] [Y $y2] }
proc cdev {name type x y params} {
    global side
    dev $name $type [X $x] [Y $y] $params [expr {$side > 0 ? 0 : 180}]
}
proc cvia1 {x y} { via1 [X $x] [Y $y] }
proc cvia2 {x y} { via2 [X $x] [Y $y] }
proc cstack {x y} { stack [X $x] [Y $y] }
proc cgstack {x y} { via1h [X $x] [Y $y] ; via2 [X $x] [Y $y] }
proc cvline {x y1 y2} { crect m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2 }

# pad of a lone gate contact, grown to the metal 1 minimum area
proc cpad {x y} { crect m1 [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}] }
# poly joining the two fingers of an l 0.15 device above its diffusion, onto the top pad
proc cbar {x ytop} { crect poly [expr {$x - 0.315}] [expr {$ytop + 0.11}] [expr {$x + 0.405}] [expr {$ytop + 0.44}] }

proc cell {c s node n_in n_cross k_p k_n hold} {
    global col side P Nb Nt Pb Pt xg xo xc xlp xln xen xs xh xm xx
    global p_nmain p_ncross p_nsw p_pmain p_pcross p_psw
    set col $c ; set side $s
    set yn [expr {($Nb + $Nt) / 2}] ; set yp [expr {($Pb + $Pt) / 2}]
    cdev XMN$node  sky130_fd_pr__nfet_01v8_lvt $xm [expr {$yn - 0.155}] $p_nmain
    cdev XMNX$node sky130_fd_pr__nfet_01v8_lvt $xx [expr {$yn - 0.155}] $p_ncross
    cdev XMNH$node sky130_fd_pr__nfet_01v8     $xh $yn $p_nsw
    cdev XMNS$k_n  sky130_fd_pr__nfet_01v8     $xs $yn $p_nsw
    cdev XMP$node  sky130_fd_pr__pfet_01v8_lvt $xm [expr {$yp - 0.18}] $p_pmain
    cdev XMPX$node sky130_fd_pr__pfet_01v8_lvt $xx [expr {$yp - 0.18}] $p_pcross
    cdev XMPH$node sky130_fd_pr__pfet_01v8     $xh $yp $p_psw
    cdev XMPS$k_p  sky130_fd_pr__pfet_01v8     $xs $yp $p_psw

    # drains: one strap a row, at the bottom of the strips
    crect m1 0.69 [expr {$Nb + 0.085}] 7.51 [expr {$Nb + 0.315}]
    crect m1 0.69 [expr {$Pb + 0.085}] 7.51 [expr {$Pb + 0.315}]
    # sources: switch, hold, and the rail pair
    foreach {x1 x2} {0.21 1.40 1.82 3.01 3.53 8.10} {
        crect m1 $x1 [expr {$Nt - 0.315}] $x2 [expr {$Nt - 0.085}]
    }
    foreach {x1 x2} {0.21 1.40 1.82 3.01 3.43 8.15} {
        crect m1 $x1 [expr {$Pt - 0.315}] $x2 [expr {$Pt - 0.085}]
    }

    # gate straps of main and cross devices
    crect m1 3.57 [expr {$Nb - 0.39}] 5.855 [expr {$Nb - 0.16}]
    crect m1 6.72 [expr {$Nb - 0.39}] 7.835 [expr {$Nb - 0.16}]
    crect m1 3.57 [expr {$Pb - 0.435}] 5.95 [expr {$Pb - 0.205}]
    crect m1 6.72 [expr {$Pb - 0.435}] 7.88 [expr {$Pb - 0.205}]
    # l 0.15 devices: both fingers joined on poly at the top, bottom pads grown
    foreach x [list $xs $xh] {
        cbar $x $Nt
        cbar $x $Pt
        cpad [expr {$x - 0.24}] [expr {$Nb - 0.275}]
        cpad [expr {$x - 0.24}] [expr {$Pb - 0.32}]
        cpad [expr {$x + 0.24}] [expr {$Nt + 0.275}]
        cpad [expr {$x + 0.24}] [expr {$Pt + 0.32}]
    }

    # main gate, cross gate and output up to the PMOS row
    cstack $xg [expr {$Nb - 0.275}] ; cstack $xg [expr {$Pb - 0.32}]
    cstack $xc [expr {$Nb - 0.275}] ; cstack $xc [expr {$Pb - 0.32}]
    cstack $xo [expr {$Nb + 0.2}]   ; cstack $xo [expr {$Pb + 0.2}]
    cvline $xg [expr {$Nb - 0.44}] [expr {$Pb - 0.155}]
    cvline $xc [expr {$Nb - 0.44}] [expr {$Pb - 0.155}]
    cvline $xo [expr {$Nb + 0.035}] [expr {$Pb + 0.365}]
    global out_of main_of cross_of
    set out_of($node)     [list [X $xo] [Y [expr {$Nb + 0.035}]]]
    set main_of($n_in)    [list [X $xg] [Y [expr {$Nb - 0.44}]]]
    set cross_of($n_cross) [list [X $xc] [Y [expr {$Nb - 0.44}]]]

    # rails: vbot and vtop stubs, vss and vdd bars for the hold
    foreach x {4.3 7.4} {
        cvia1 $x [expr {$Nt - 0.2}]
        crect m2 [expr {$x - 0.13}] [expr {$Nt - 0.36}] [expr {$x + 0.13}] 6.25
        cvia1 $x [expr {$Pt - 0.2}]
        crect m2 [expr {$x - 0.13}] [expr {$Pt - 0.36}] [expr {$x + 0.13}] 12.05
    }
    crect m1 1.82 [expr {$Nt - 0.315}] 2.05 5.955
    crect m1 1.82 [expr {$Pt - 0.315}] 2.05 11.755
    if {$hold eq "-"} {
        crect m1 2.49 [expr {$Nt + 0.14}] 2.82 5.955
        crect m1 2.49 [expr {$Pt + 0.14}] 2.82 11.755
    } else {
        # live hold: its gate leaves on metal 3 through the rows
        if {$hold eq "n"} { set y [expr {$Nt + 0.275}] } else { set y [expr {$Pt + 0.32}] }
        if {$hold eq "n"} { crect m1 2.49 [expr {$Pt + 0.14}] 2.82 11.755 } else { crect m1 2.49 [expr {$Nt + 0.14}] 2.82 5.955 }
        cstack $xen $y
        cvline $xen $y 12.9
    }

    # switch gates are ports, labelled on their top pads
    global pin_x pin_y pin_l
    set pin_x(injn$k_n) [X [expr {$xs + 0.24}]] ; set pin_y(injn$k_n) [Y [expr {$Nt + 0.275}]] ; set pin_l(injn$k_n) m1
    set pin_x(injp$k_p) [X [expr {$xs + 0.24}]] ; set pin_y(injp$k_p) [Y [expr {$Pt + 0.32}]] ; set pin_l(injp$k_p) m1

    # switch sources out of the rows
    cstack $xln [expr {$Nt - 0.2}]
    cvline $xln [expr {$Nt - 0.2}] 12.9
    cstack $xlp [expr {$Pt - 0.2}]
    cvline $xlp [expr {$Pt - 0.2}] 12.9
}

# p tap (vss) with a metal 2 vbot rail over it, n tap (vdd) with the vtop rail
proc taprow {kind x1 x2 y} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $d $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect $c [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

# stage s at column col_of(s); a_s above the channel, b_s below
set col_of {0 2 3 1}
# a_s and b_s node names, and the main input of each
set a_nodes {ph0 ph5 ph2 ph7}
set b_nodes {ph4 ph1 ph6 ph3}
for {set s 0} {$s < 4} {incr s} {
    set c [lindex $col_of $s]
    set a [lindex $a_nodes $s] ; set b [lindex $b_nodes $s]
    if {$s == 0} { set ain ph3 ; set bin ph7 } else {
        set ain [lindex $a_nodes [expr {$s - 1}]] ; set bin [lindex $b_nodes [expr {$s - 1}]]
    }
    set ka [string range $a 2 end] ; set kb [string range $b 2 end]
    cell $c  1 $a $ain $b $ka [expr {($ka + 4) % 8}] [expr {$a eq "ph0" ? "n" : "-"}]
    cell $c -1 $b $bin $a $kb [expr {($kb + 4) % 8}] [expr {$b eq "ph4" ? "p" : "-"}]
}
set W [expr {4 * $P}]
foreach s {1 -1} {
    taprow p -0.3 [expr {$W + 0.3}] [expr {$s * 6.1}]
    taprow n -0.3 [expr {$W + 0.3}] [expr {$s * 11.9}]
    rect m2 -0.3 [expr {$s * 5.95}] [expr {$W + 0.3}] [expr {$s * 6.25}]
    rect m2 -0.3 [expr {$s * 11.75}] [expr {$W + 0.3}] [expr {$s * 12.05}]
    rect nwell -0.6 [expr {$s * 6.5}] [expr {$W + 0.6}] [expr {$s * 12.4}]
}

# ph tracks in the channel: level, from, to (dummy ends equalise the lengths at 19.15 um)
set tracks {
    ph2  2.5  12.30 31.45
    ph3  1.5  -3.70 15.45
    ph5  1.5  18.95 38.10
    ph0  0.5   1.75 20.90
    ph6 -0.5  13.50 32.65
    ph7 -1.5  -4.90 14.25
    ph1 -1.5  20.15 39.30
    ph4 -2.5   2.95 22.10
}
foreach {node y x1 x2} $tracks {
    hline m2 $y [expr {$x1 - 0.185}] [expr {$x2 + 0.185}]
    # the out vertical runs on past its track so every node has 20.06 um of vertical metal
    set extra [expr {abs($y) - 0.5}]
    foreach v [list $out_of($node) $main_of($node) $cross_of($node)] kind {out main cross} {
        lassign $v x ye
        via2 $x $y
        set yend $y
        if {$kind eq "out"} { set yend [expr {$ye > 0 ? $y - $extra : $y + $extra}] }
        rect m3 [expr {$x - 0.17}] [expr {min($ye, $yend) - 0.165}] [expr {$x + 0.17}] [expr {max($ye, $yend) + 0.165}]
    }
}

# ------------------------------------------------------------------------------
# Injection limits
# ------------------------------------------------------------------------------
# Beyond each cell's PMOS row: MPJ as four rows of eleven fingers in the row's n-well,
# then MNJ as four rows over a p tap. lp (x 0.45) and ln (x 1.2) come straight up from
# the switches; vpi, vni (x 5.5) and vdd, vss (x 7.6) run through the rows.

set xl 4.3 ; set xgl 5.5 ; set xsl 7.6
set y_mpj {14.2 17.4 20.6 23.8}
set y_mnj {28.9 31.1 33.3 35.5}
set y_ntap2 25.9 ; set y_vpi 26.6 ; set y_ptap2 27.3 ; set y_ptap3 37.1 ; set y_vni 37.8
set y_en 38.5

# one row of an l 0.15 comb in the cell frame: drains (odd strips) on the upper lane
proc limrow {name type w nf y} {
    global xl
    cdev $name $type $xl $y [list w $w l 0.15 nf $nf m 1 guard 0]
    set lane [expr {$w > 1 ? 0.45 : 0.22}]
    set pad  [expr {$w / 2.0 + ($type eq "sky130_fd_pr__pfet_01v8" ? 0.32 : 0.275)}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xl + ($i - $nf / 2.0) * 0.48}]
        via1h [X $x] [Y [expr {$y + ($i % 2 ? $lane : -$lane)}]]
    }
    set half [expr {$nf * 0.24}]
    # bottom pads on the even fingers, top pads on the odd ones
    set nb [expr {($nf + 1) / 2}] ; set nt [expr {$nf / 2}]
    set xb [expr {$xl - $half + 0.24}]
    crect m1 [expr {$xb - 0.165}] [expr {$y - $pad - 0.115}] [expr {$xb + 0.96 * ($nb - 1) + 0.165}] [expr {$y - $pad + 0.115}]
    set xt [expr {$xb + 0.48}]
    crect m1 [expr {$xt - 0.165}] [expr {$y + $pad - 0.115}] [expr {$xt + 0.96 * ($nt - 1) + 0.165}] [expr {$y + $pad + 0.115}]
    return [list $lane $pad $half]
}

proc limits {c s k_p k_n} {
    global col side xl xgl xsl xlp xln xen y_mpj y_mnj y_ntap2 y_vpi y_ptap2 y_ptap3 y_vni y_en
    set col $c ; set side $s
    foreach y $y_mpj r {0 1 2 3} {
        lassign [limrow XMPJ${k_p}_$r sky130_fd_pr__pfet_01v8 2 11 $y] lane pad half
        crect m2 [expr {$xlp - 0.185}] [expr {$y + $lane - 0.15}] [expr {$xl + $half + 0.13}] [expr {$y + $lane + 0.15}]
        crect m2 [expr {$xl - $half - 0.13}] [expr {$y - $lane - 0.15}] [expr {$xsl + 0.185}] [expr {$y - $lane + 0.15}]
        cvia2 $xlp [expr {$y + $lane}]
        cvia2 $xsl [expr {$y - $lane}]
        cgstack $xgl [expr {$y - $pad}] ; cgstack $xgl [expr {$y + $pad}]
    }
    cvline $xlp 12.8 [expr {[lindex $y_mpj end] + 0.615}]
    cvline $xgl [expr {[lindex $y_mpj 0] - 1.44}] [expr {$y_vpi + 0.165}]
    cvline $xsl [expr {[lindex $y_mpj 0] - 0.615}] [expr {$y_ntap2 + 0.165}]
    cstack $xsl $y_ntap2
    cvia2 $xgl $y_vpi

    foreach y $y_mnj r {0 1 2 3} {
        lassign [limrow XMNJ${k_n}_$r sky130_fd_pr__nfet_01v8 1 11 $y] lane pad half
        crect m2 [expr {$xln - 0.185}] [expr {$y + 0.07}] [expr {$xl + $half + 0.13}] [expr {$y + 0.37}]
        crect m2 [expr {$xl - $half - 0.13}] [expr {$y - 0.37}] [expr {$xsl + 0.185}] [expr {$y - 0.07}]
        cvia2 $xln [expr {$y + $lane}]
        cvia2 $xsl [expr {$y - $lane}]
        cgstack $xgl [expr {$y - $pad}] ; cgstack $xgl [expr {$y + $pad}]
    }
    cvline $xln 12.8 [expr {[lindex $y_mnj end] + 0.385}]
    cvline $xgl [expr {[lindex $y_mnj 0] - 0.94}] [expr {$y_vni + 0.165}]
    cvline $xsl [expr {$y_ptap2 - 0.165}] [expr {$y_ptap3 + 0.165}]
    cstack $xsl $y_ptap2 ; cstack $xsl $y_ptap3
    cvia2 $xgl $y_vni
}

for {set s 0} {$s < 4} {incr s} {
    set c [lindex $col_of $s]
    set ka [string range [lindex $a_nodes $s] 2 end] ; set kb [string range [lindex $b_nodes $s] 2 end]
    limits $c  1 $ka [expr {($ka + 4) % 8}]
    limits $c -1 $kb [expr {($kb + 4) % 8}]
}

# vpi diode and capacitor, vni pair, in a fifth column on the a side
set col 4 ; set side 1
lassign [limrow XMPD sky130_fd_pr__pfet_01v8 2 8 [lindex $y_mpj 0]] lane pad half
set y [lindex $y_mpj 0]
# the diode's drain lane reaches its gate line on a metal 3 jog clear of the strips
crect m2 [expr {$xl - $half - 0.13}] [expr {$y + 0.3}] 6.885 [expr {$y + 0.6}]
crect m2 [expr {$xl - $half - 0.13}] [expr {$y - 0.6}] [expr {$xsl + 0.185}] [expr {$y - 0.3}]
cvia2 6.7 [expr {$y + 0.45}] ; cvia2 $xsl [expr {$y - 0.45}]
crect m3 [expr {$xgl - 0.17}] [expr {$y + 0.285}] 6.87 [expr {$y + 0.615}]
cgstack $xgl [expr {$y - $pad}] ; cgstack $xgl [expr {$y + $pad}]
set y_cp 19.8
cdev XMCPI sky130_fd_pr__pfet_01v8 $xl $y_cp {w 4 l 4 nf 1 m 1 guard 0}
cstack $xgl [expr {$y_cp - 2.32}]
crect m1 [expr {$xl - 1.9}] [expr {$y_cp + 2.205}] [expr {$xl + 1.9}] [expr {$y_cp + 2.435}]
foreach x [list [expr {$xl - 2.145}] [expr {$xl + 2.145}]] { cvia1 $x $y_cp }
crect m2 [expr {$xl - 2.275}] [expr {$y_cp - 0.15}] [expr {$xsl + 0.185}] [expr {$y_cp + 0.15}]
cvia2 $xsl $y_cp
cvline $xgl [expr {$y - 1.44}] [expr {$y_vpi + 0.165}]
cvline $xsl [expr {$y - 0.615}] [expr {$y_ntap2 + 0.165}]
cstack $xsl $y_ntap2 ; cvia2 $xgl $y_vpi

set y [lindex $y_mnj 0]
lassign [limrow XMND sky130_fd_pr__nfet_01v8 1 8 $y] lane pad half
crect m2 [expr {$xl - $half - 0.13}] [expr {$y + 0.07}] 6.885 [expr {$y + 0.37}]
crect m2 [expr {$xl - $half - 0.13}] [expr {$y - 0.37}] [expr {$xsl + 0.185}] [expr {$y - 0.07}]
cvia2 6.7 [expr {$y + 0.22}] ; cvia2 $xsl [expr {$y - 0.22}]
crect m3 [expr {$xgl - 0.17}] [expr {$y + 0.055}] 6.87 [expr {$y + 0.385}]
cgstack $xgl [expr {$y - $pad}] ; cgstack $xgl [expr {$y + $pad}]
set y_cn 33.7
cdev XMCNI sky130_fd_pr__nfet_01v8 $xl $y_cn {w 4 l 4 nf 1 m 1 guard 0}
cstack $xgl [expr {$y_cn - 2.275}]
crect m1 [expr {$xl - 1.9}] [expr {$y_cn + 2.16}] [expr {$xl + 1.9}] [expr {$y_cn + 2.39}]
foreach x [list [expr {$xl - 2.145}] [expr {$xl + 2.145}]] { cvia1 $x $y_cn }
crect m2 [expr {$xl - 2.275}] [expr {$y_cn - 0.15}] [expr {$xsl + 0.185}] [expr {$y_cn + 0.15}]
cvia2 $xsl $y_cn
cvline $xgl [expr {$y - 0.94}] [expr {$y_vni + 0.165}]
cvline $xsl [expr {$y_ptap2 - 0.165}] [expr {$y_ptap3 + 0.165}]
cstack $xsl $y_ptap2 ; cstack $xsl $y_ptap3 ; cvia2 $xgl $y_vni

# en to the live PMOS hold (b side) and enb to the live NMOS hold (a side)
foreach {sd name} {1 enb -1 en} {
    set col 0 ; set side $sd
    cvline $xen 12.8 [expr {$y_en + 0.165}]
    cvia2 $xen $y_en
    set pin_y($name) [Y $y_en]
    set pin_x($name) [X $xen]
}

# shared taps, wells and rails of the limit blocks
set W5 [expr {5 * $P}]
foreach s {1 -1} {
    taprow n -0.3 $W5 [expr {$s * $y_ntap2}]
    taprow p -0.3 $W5 [expr {$s * $y_ptap2}]
    taprow p -0.3 $W5 [expr {$s * $y_ptap3}]
    rect nwell -0.6 [expr {$s * 12.0}] [expr {$W5 + 0.3}] [expr {$s * 26.4}]
    rect m2 -7.585 [expr {$s * $y_vpi - 0.15}] [expr {$W5}] [expr {$s * $y_vpi + 0.15}]
    rect m2 -8.285 [expr {$s * $y_vni - 0.15}] [expr {$W5}] [expr {$s * $y_vni + 0.15}]
}

# ------------------------------------------------------------------------------
# Rails to the left spines
# ------------------------------------------------------------------------------
# vss, vdd, vpi, vni, vbot and vtop run as metal 3 spines left of the core, outside
# the ends of the ph tracks; the code bus lies further left.

array set spine {vss -6.0 vdd -6.7 vpi -7.4 vni -8.1 vbot -8.8 vtop -9.5}
foreach s {1 -1} {
    rect m2 [expr {$spine(vbot) - 0.185}] [expr {$s * 6.1 - 0.15}] -0.3 [expr {$s * 6.1 + 0.15}]
    via2 $spine(vbot) [expr {$s * 6.1}]
    rect m2 [expr {$spine(vtop) - 0.185}] [expr {$s * 11.9 - 0.15}] -0.3 [expr {$s * 11.9 + 0.15}]
    via2 $spine(vtop) [expr {$s * 11.9}]
    # core taps: a metal 1 jog clear of the rail above them, then metal 2 to the spine
    rect m1 -0.75 [expr {min($s * 6.1, $s * 6.75) - 0.145}] -0.3 [expr {max($s * 6.1, $s * 6.75) + 0.145}]
    via1 -0.525 [expr {$s * 6.75}]
    hline m2 [expr {$s * 6.75}] [expr {$spine(vss) - 0.185}] -0.395
    via2 $spine(vss) [expr {$s * 6.75}]
    rect m1 -0.75 [expr {min($s * 11.9, $s * 11.35) - 0.145}] -0.3 [expr {max($s * 11.9, $s * 11.35) + 0.145}]
    via1 -0.525 [expr {$s * 11.35}]
    hline m2 [expr {$s * 11.35}] [expr {$spine(vdd) - 0.185}] -0.395
    via2 $spine(vdd) [expr {$s * 11.35}]
    foreach {net y} [list vdd $y_ntap2 vss $y_ptap2 vss $y_ptap3] {
        rect m1 [expr {$spine($net) - 0.2}] [expr {$s * $y - 0.145}] -0.3 [expr {$s * $y + 0.145}]
        stack $spine($net) [expr {$s * $y}]
    }
    via2 $spine(vpi) [expr {$s * $y_vpi}]
    via2 $spine(vni) [expr {$s * $y_vni}]
}

# ------------------------------------------------------------------------------
# Code bus
# ------------------------------------------------------------------------------

set bus_names {vbn vbp en b0 b1 b2 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 \
               enb b0_b b1_b b2_b d9_b d8_b d7_b d6_b d5_b d4_b d3_b d2_b d1_b d0_b}
set i 0
foreach name $bus_names {
    set bus($name) [expr {-10.6 - 0.7 * $i}]
    incr i
}
array set bus [list vdd $spine(vdd) vss $spine(vss)]

# gate run on metal 2 from (x, y) left to a bus line or spine
proc tobus {x y line} {
    global bus
    hline m2 $y [expr {$bus($line) - 0.185}] $x
    via2 $bus($line) $y
}
# the same on metal 4, for a gate tap that lies beyond another row's stubs
proc tobus4 {x y line} {
    global bus
    stack $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$bus($line) - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via3 $bus($line) $y
}

# ------------------------------------------------------------------------------
# Current DAC and injection references
# ------------------------------------------------------------------------------
# Each leg is a group of rows between metal 2 straps: T (switch drains: vbot, vtop, vpi
# or vni, and the dump drains on its right part), the switch and dump row, M (the leg's
# mirror drain), one row per mirror element with I straps between them, and S (the
# supply) over a shared tap. Each strip takes one via at the row centre and a stub to
# the strap on its side. Neighbouring groups share their T or S strap, so the groups
# alternate in direction. The NMOS half is built downwards below the core and the PMOS
# half upwards above it; devices of one kind share the taps and the n-well.

set x_dump 32.0
set x_right 63.0

# one comb row: nf fingers from strip x0; odd strips to y_odd, even strips to y_even.
# Returns the last strip x and the gate tap point.
proc comb {name kind w l nf x0 yc y_odd y_even} {
    set p [expr {$l < 0.26 ? 0.48 : $l + 0.29}]
    set type [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set padc [expr {$w / 2 + ($kind eq "n" ? 0.275 : 0.32)}]
    set x_end [expr {$x0 + $nf * $p}]
    set xc [expr {($x0 + $x_end) / 2}]
    if {$l < 0.26} {
        dev $name $type $xc $yc [list w $w l $l nf $nf m 1 guard 0]
        foreach sg {1 -1} {
            rect m1 [expr {$x0 - 0.645}] [expr {$yc + $sg * $padc - 0.115}] [expr {$x_end - 0.1}] [expr {$yc + $sg * $padc + 0.115}]
        }
        rect m1 [expr {$x0 - 0.645}] [expr {$yc - $padc - 0.115}] [expr {$x0 - 0.355}] [expr {$yc + $padc + 0.115}]
        set tap [list [expr {$x0 - 0.5}] $yc]
    } else {
        set off [expr {$kind eq "n" ? 0.155 : 0.18}]
        dev $name $type $xc [expr {$yc + $off}] [list w $w l $l nf $nf m 1 guard 0 botc 0]
        rect m1 [expr {$x0 - 0.75}] [expr {$yc + $padc - 0.115}] [expr {$x_end - 0.1}] [expr {$yc + $padc + 0.115}]
        set tap [list [expr {$x0 - 0.6}] [expr {$yc + $padc}]]
    }
    via1 {*}$tap
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $p}]
        via1 $x $yc
        set ye [expr {$i % 2 ? $y_odd : $y_even}]
        rect m2 [expr {$x - 0.13}] [expr {min($yc, $ye) - 0.15}] [expr {$x + 0.13}] [expr {max($yc, $ye) + 0.15}]
    }
    return [list $x_end $tap]
}

# a series stack of n single mirror units in one row: element 0 on the right, its source
# to y_src; the last on the left, its drain to y_drn; drains meet sources at the row centre
proc chain {prefix kind w n x0 yc y_drn y_src} {
    set type [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set off [expr {$kind eq "n" ? 0.155 : 0.18}]
    set padc [expr {$w / 2 + ($kind eq "n" ? 0.275 : 0.32)}]
    set step 1.6
    for {set e 0} {$e < $n} {incr e} {
        set xc [expr {$x0 + 0.395 + $step * ($n - 1 - $e)}]
        dev ${prefix}_$e $type $xc [expr {$yc + $off}] [list w $w l 0.5 nf 1 m 1 guard 0 botc 0]
        via1 [expr {$xc - 0.395}] $yc
        via1 [expr {$xc + 0.395}] $yc
        if {$e > 0} { hline m2 $yc [expr {$xc + 0.265}] [expr {$xc + $step - 0.265}] }
    }
    set x_end [expr {$x0 + 0.79 + $step * ($n - 1)}]
    rect m2 [expr {$x0 - 0.13}] [expr {min($yc, $y_drn) - 0.15}] [expr {$x0 + 0.13}] [expr {max($yc, $y_drn) + 0.15}]
    rect m2 [expr {$x_end - 0.13}] [expr {min($yc, $y_src) - 0.15}] [expr {$x_end + 0.13}] [expr {max($yc, $y_src) + 0.15}]
    rect m1 [expr {$x0 - 0.75}] [expr {$yc + $padc - 0.115}] [expr {$x_end - 0.1}] [expr {$yc + $padc + 0.115}]
    set tap [list [expr {$x0 - 0.6}] [expr {$yc + $padc}]]
    via1 {*}$tap
    return [list $x_end $tap]
}

# A leg as one or more groups of at most 64 units. Fields: name, units, switch gate,
# dump gate (- for none), mirror elements (1 for a plain leg), chain (1: the elements
# are single units in one row). bound is the strap at y0 (T or S); dir -1 builds down.
proc leg {kind pre leg y0 bound dir mirror_gate} {
    global x_dump x_right nl_x
    lassign $leg name units gw gd elements chain
    set h [expr {$kind eq "n" ? 1.3 : 1.7}]
    set w [expr {$kind eq "n" ? 0.5 : 1.5}]
    set groups [expr {($units + 63) / 64}]
    set per [expr {$units / $groups}]
    set first_m {}
    for {set g 0} {$g < $groups} {incr g} {
        set sfx [expr {$groups > 1 ? "_$g" : ""}]
        # strap and row levels from T outwards
        set items {T B M}
        if {$chain} { lappend items C S } else {
            for {set e [expr {$elements - 1}]} {$e >= 0} {incr e -1} {
                lappend items A$e
                lappend items [expr {$e > 0 ? "I$e" : "S"}]
            }
        }
        if {$bound eq "S"} { set items [lreverse $items] }
        set n [llength $items]
        for {set k 0} {$k < $n} {incr k} { set lvl([lindex $items $k]) [expr {$y0 + $dir * $k * $h}] }

        # switch and dump
        set yB $lvl(B)
        lassign [comb ${pre}W_$name$sfx $kind $w 0.15 $per 0 $yB $lvl(T) $lvl(M)] w_end tap
        tobus {*}$tap $gw
        set m_end $w_end
        if {$gd ne "-"} {
            lassign [comb ${pre}D_$name$sfx $kind $w 0.15 $per $x_dump $yB $lvl(T) $lvl(M)] d_end tap
            tobus4 {*}$tap $gd
            set m_end $d_end
        }
        # mirror rows
        if {$chain} {
            lassign [chain ${pre}L_$name $kind $w $elements 0 $lvl(C) $lvl(M) $lvl(S)] l_end tap
            tobus {*}$tap $mirror_gate
            set m_end [expr {max($m_end, $l_end)}]
        } else {
            for {set e 0} {$e < $elements} {incr e} {
                set dn [expr {$e == $elements - 1 ? "M" : "I[expr {$e + 1}]"}]
                set sn [expr {$e == 0 ? "S" : "I$e"}]
                set nm [expr {$elements > 1 ? "${pre}L_${name}_$e" : "${pre}L_$name$sfx"}]
                lassign [comb $nm $kind $w 0.5 $per 0 $lvl(A$e) $lvl($dn) $lvl($sn)] l_end tap
                tobus {*}$tap $mirror_gate
                set m_end [expr {max($m_end, $l_end)}]
                if {$e > 0} {
                    hline m2 $lvl(I$e) -0.13 [expr {$l_end + 0.13}]
                    global strap_I ; lappend strap_I $lvl(I$e)
                }
            }
        }
        # straps
        hline m2 $lvl(T) -0.13 30.9
        hline m2 $lvl(T) 31.8 $x_right
        hline m2 $lvl(S) -1.2 63.6
        via1 -1.0 $lvl(S) ; via1 63.4 $lvl(S)
        hline m2 $lvl(M) -0.13 [expr {$m_end + 0.13}]
        if {$groups > 1} {
            hline m2 $lvl(M) [expr {$m_end + 0.13}] [expr {$nl_x + 0.185}]
            via2 $nl_x $lvl(M)
            if {$g > 0} { vline m3 $nl_x [expr {min($first_m, $lvl(M)) - 0.165}] [expr {max($first_m, $lvl(M)) + 0.165}] } else { set first_m $lvl(M) }
        }
        set tap_y($g) $lvl(S)
        # next group starts from this group's far strap
        set y0 [expr {$y0 + $dir * ($n - 1) * $h}]
        set bound [expr {$bound eq "T" ? "S" : "T"}]
        global strap_S strap_T
        lappend strap_S $lvl(S) ; lappend strap_T $lvl(T)
    }
    if {$groups > 1} { set nl_x [expr {$nl_x + 0.7}] }
    return [list $y0 $bound]
}

# legs: name, units, switch gate, dump gate, mirror elements, chain
set nlegs {
    {base  120 vdd  -    1 0}
    {band0  64 b0   -    1 0}
    {band1 128 b1   -    1 0}
    {band2 256 b2   -    1 0}
    {dac9   64 d9   d9_b 1 0}
    {dac8   32 d8   d8_b 1 0}
    {dac7   16 d7   d7_b 1 0}
    {dac6    8 d6   d6_b 1 0}
    {dac5    4 d5   d5_b 1 0}
    {dac4    2 d4   d4_b 1 0}
    {dac3    1 d3   d3_b 1 0}
    {d2      1 d2   d2_b 2 1}
    {d1      1 d1   d1_b 4 1}
    {d0      1 d0   d0_b 8 1}
}
set plegs {}
foreach leg $nlegs {
    lassign $leg name units gw gd e c
    set gw [expr {$gw eq "vdd" ? "vss" : ($gd eq "-" ? "${gw}_b" : $gd)}]
    set gd [expr {$gd eq "-" ? "-" : [string range $gd 0 1]}]
    lappend plegs [list $name $units $gw $gd $e $c]
}
set nrefs {
    {base   5 vdd -    1 0}
    {band0  6 b0  -    1 0}
    {band1 12 b1  -    1 0}
    {band2 27 b2  -    1 0}
    {dac9   6 d9 d9_b  1 0}
    {dac8   3 d8 d8_b  1 0}
    {dac7   3 d7 d7_b  2 0}
    {dac6   3 d6 d6_b  4 0}
}
set prefs {}
foreach leg $nrefs {
    lassign $leg name units gw gd e c
    set gw [expr {$gw eq "vdd" ? "vss" : ($gd eq "-" ? "${gw}_b" : $gd)}]
    set gd [expr {$gd eq "-" ? "-" : [string range $gd 0 1]}]
    lappend prefs [list $name $units $gw $gd $e $c]
}

# a block of legs from y0 in direction dir; returns the far end
proc block {kind pre legs y0 dir gate} {
    global strap_S strap_T
    set strap_S {} ; set strap_T {}
    set bound T
    foreach leg $legs {
        lassign [leg $kind $pre $leg $y0 $bound $dir $gate] y0 bound
    }
    return $y0
}

# internal spines through a block: net x list and the straps they tap
proc spines {xs ys y1 y2} {
    foreach x $xs {
        vline m3 $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
        foreach y $ys { via2 $x $y }
    }
}

# NMOS half, below the core
set nl_x 64.5
set y_top_n -41.0
set y_end [block n XMN $nlegs $y_top_n -1 vbn]
set nS $strap_S ; set nT $strap_T
set y_ref_n [expr {$y_end - 2.4}]
set y_end_r [block n XMNR $nrefs $y_ref_n -1 vbn]
set rS $strap_S ; set rT $strap_T
set y_bot [expr {$y_end_r - 1.0}]
# headers from the block spines to the left spines
foreach {net y x2} {vbot -39.3 25.285 vdd -39.9 55.285 vss -40.5 40.285} {
    hline m2 $y [expr {$spine($net) - 0.185}] $x2
    via2 $spine($net) $y
}
spines {15.1 25.1} $nT -39.3 $y_end
via2 15.1 -39.3 ; via2 25.1 -39.3
spines {45.1 55.1} [concat $nT $rT] -39.9 $y_end_r
via2 45.1 -39.9 ; via2 55.1 -39.9
spines {5.1 40.1} [concat $nS $rS] -40.5 $y_end_r
via2 5.1 -40.5 ; via2 40.1 -40.5
spines {10.1 20.1} $rT $y_ref_n [expr {$y_bot - 0.165}]
hline m2 $y_bot [expr {$spine(vpi) - 0.185}] 20.285
via2 $spine(vpi) $y_bot ; via2 10.1 $y_bot ; via2 20.1 $y_bot
vline m3 $spine(vpi) [expr {$y_bot - 0.165}] [expr {$y_vpi + 0.165}]
vline m3 $spine(vbot) -39.465 6.265
# PMOS half, above the core
set y_top_p 41.0
set y_pend [block p XMP $plegs $y_top_p 1 vbp]
set pS $strap_S ; set pT $strap_T
set y_ref_p [expr {$y_pend + 3.0}]
set strap_I {}
set y_pend_r [block p XMPR $prefs $y_ref_p 1 vbp]
set qS $strap_S ; set qT $strap_T
set y_top [expr {$y_pend_r + 1.0}]
foreach {net y x2} {vtop 39.3 25.285 vss 39.9 55.285 vdd 40.5 40.285} {
    hline m2 $y [expr {$spine($net) - 0.185}] $x2
    via2 $spine($net) $y
}
spines {15.1 25.1} $pT 39.3 $y_pend
via2 15.1 39.3 ; via2 25.1 39.3
spines {45.1 55.1} [concat $pT $qT] 39.9 $y_pend_r
via2 45.1 39.9 ; via2 55.1 39.9
spines {5.1 40.1} [concat $pS $qS] 40.5 $y_pend_r
via2 5.1 40.5 ; via2 40.1 40.5
spines {10.1 20.1} $qT $y_ref_p [expr {$y_top + 0.165}]
hline m2 $y_top [expr {$spine(vni) - 0.185}] 20.285
via2 $spine(vni) $y_top ; via2 10.1 $y_top ; via2 20.1 $y_top
vline m3 $spine(vni) [expr {-$y_vni - 0.165}] [expr {$y_top + 0.165}]
vline m3 $spine(vtop) -12.065 39.465
rect nwell -2.0 [expr {$y_top_p - 1.0}] 64.2 [expr {$y_pend_r + 1.0}]
# taps under every S strap
foreach y [concat $nS $rS] { taprow p -1.3 63.7 $y }
foreach y [concat $pS $qS] { taprow n -1.3 63.7 $y }
# n taps under the intermediate straps of the PMOS reference stacks, on local
# interconnect only, tied to vdd at their left end (LU.3 asks a tap within 15 um)
foreach y $strap_I {
    rect nsd -1.3 [expr {$y - 0.22}] 63.7 [expr {$y + 0.22}]
    rect li -1.3 [expr {$y - 0.17}] 63.7 [expr {$y + 0.17}]
    rect nsc -1.2 [expr {$y - 0.085}] 63.6 [expr {$y + 0.085}]
    rect viali -1.2 [expr {$y - 0.085}] -0.75 [expr {$y + 0.085}]
    rect m1 -1.3 [expr {$y - 0.145}] -0.65 [expr {$y + 0.145}]
    via1 -0.975 $y
    hline m2 $y [expr {$spine(vdd) - 0.185}] -0.975
    via2 $spine(vdd) $y
}

# en and enb from the live holds to their bus lines
tobus $pin_x(enb) $pin_y(enb) enb
tobus $pin_x(en) $pin_y(en) en

# ------------------------------------------------------------------------------
# Bit inverters and the en inverter
# ------------------------------------------------------------------------------
# One inverter a line in a column left of the bus, below the NMOS references: NMOS
# below, PMOS above, each in its own ring (small devices, left as the kit draws them).

set x_bit  -37.0
set x_vssl -40.0
set x_vddl -40.7
set y_bit0 [expr {$y_bot - 8.0}]
set bits {{en 1} {b0 1} {b1 1} {b2 1} {d0 1} {d1 1} {d2 1} {d3 1} {d4 1} {d5 1} {d6 1} {d7 1} {d8 2} {d9 4}}
set y $y_bit0
foreach bit $bits {
    lassign $bit name nf
    set out [expr {$name eq "en" ? "enb" : "${name}_b"}]
    set y_pmos [expr {$y + 3.2}]
    set y_out  [expr {$y + 1.35}]
    set y_low  [expr {$y - 1.35}]
    set y_high [expr {$y_pmos + 1.9}]
    set y_in   [expr {$y - 1.95}]
    set n_end [ring_comb XMNI_$name sky130_fd_pr__nfet_01v8 0.42 0.15 $nf $x_bit $y $y_out $y_low left]
    set p_end [ring_comb XMPI_$name sky130_fd_pr__pfet_01v8 0.84 0.15 $nf $x_bit $y_pmos $y_high $y_out left 1 viagt]
    ringtie [expr {$x_bit + 0.24}] [expr {$y - 0.995}] $y_low
    rect m1 [expr {$x_bit + 0.08}] [expr {$y_pmos + 1.12}] [expr {$x_bit + 0.4}] [expr {$y_pmos + 1.38}]
    rect via1 [expr {$x_bit + 0.11}] [expr {$y_pmos + 1.12}] [expr {$x_bit + 0.37}] [expr {$y_pmos + 1.38}]
    rect m2 [expr {$x_bit + 0.11}] [expr {$y_pmos + 1.09}] [expr {$x_bit + 0.37}] $y_high
    set end [expr {max($n_end, $p_end) + 0.13}]
    hline m2 $y_out [expr {$x_bit - 0.13}] [expr {$bus($out) + 0.185}]
    via2 $bus($out) $y_out
    hline m2 $y_low [expr {$x_vssl - 0.185}] $end
    via2 $x_vssl $y_low
    hline m2 $y_high [expr {$x_vddl - 0.185}] $end
    via2 $x_vddl $y_high
    set xj [expr {$x_bit - 0.5}]
    via2 $xj $y ; via2 $xj $y_pmos ; via2 $xj $y_in
    vline m3 $xj [expr {$y_in - 0.165}] [expr {$y_pmos + 0.165}]
    hline m2 $y_in [expr {$xj - 0.185}] [expr {$bus($name) + 0.185}]
    via2 $bus($name) $y_in
    set y [expr {$y - 8.0}]
}
set y_low_end [expr {$y + 8.0 - 3.0}]
vline m3 $x_vssl [expr {$y_low_end - 0.165}] [expr {$y_bit0 - 1.35 + 0.165}]
vline m3 $x_vddl [expr {$y_low_end - 0.865}] [expr {$y_bit0 + 5.1 + 0.165}]
hline m2 [expr {$y_low_end}] [expr {$x_vssl - 0.185}] [expr {$spine(vss) + 0.185}]
hline m2 [expr {$y_low_end - 0.7}] [expr {$x_vddl - 0.185}] [expr {$spine(vdd) + 0.185}]
via2 $x_vssl $y_low_end ; via2 $spine(vss) $y_low_end
via2 $x_vddl [expr {$y_low_end - 0.7}] ; via2 $spine(vdd) [expr {$y_low_end - 0.7}]
set y_low_end [expr {$y_low_end - 1.5}]
foreach net {vss vdd} { vline m3 $spine($net) [expr {$y_low_end}] [expr {$y_top + 0.165}] }
foreach name $bus_names {
    vline m3 $bus($name) $y_low_end [expr {$y_top + 0.165}]
    set pin_x($name) $bus($name) ; set pin_y($name) [expr {$y_low_end + 0.4}]
}

# ------------------------------------------------------------------------------
# Rail capacitor
# ------------------------------------------------------------------------------
# XCR right of the core: vbot on the bottom plate through a metal 3 strip below the
# capacitor, vtop on the top plate through a metal 4 tab (its metal 3 landing kept
# 1.34 um from the capacitor, capm.11).

set x_mim 52.0
ring_device XCR sky130_fd_pr__cap_mim_m3_1 $x_mim 0.0 {w 16 l 16}
rect m3 [expr {$x_mim - 8.93}] -9.8 [expr {$x_mim + 8.93}] -8.2
hline m2 -9.5 40.815 [expr {$x_mim + 8.2}]
for {set x [expr {$x_mim - 8.0}]} {$x <= $x_mim + 8.0} {set x [expr {$x + 1.0}]} { via2 $x -9.5 }
vline m3 41.0 -9.665 6.265
via2 41.0 -9.5
foreach s {1 -1} {
    hline m2 [expr {$s * 6.1}] 34.0 41.185
    via2 41.0 [expr {$s * 6.1}]
}
rect m4 [expr {$x_mim - 2.0}] 7.0 [expr {$x_mim + 2.0}] 10.1
rect m3 [expr {$x_mim - 0.25}] 9.45 [expr {$x_mim + 0.25}] 9.95
rect via3 [expr {$x_mim - 0.16}] 9.54 [expr {$x_mim + 0.16}] 9.86
via2 $x_mim 9.7
rect m2 [expr {$x_mim - 0.185}] 9.56 [expr {$x_mim + 0.185}] 12.05
hline m2 11.9 34.0 [expr {$x_mim + 0.185}]

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------

set ports {vdd vss en vbn vbp b0 b1 b2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9}
foreach p {injn injp ph} { for {set k 0} {$k < 8} {incr k} { lappend ports $p$k } }
set pin_x(vdd) 1.2 ; set pin_y(vdd) 11.9 ; set pin_l(vdd) m1
set pin_x(vss) 1.2 ; set pin_y(vss) 6.1  ; set pin_l(vss) m1
foreach {node y x1 x2} $tracks { set pin_x($node) [expr {$x1 + 0.5}] ; set pin_y($node) $y ; set pin_l($node) m2 }
# rail names for the extracted netlists (not ports)
foreach {name layer x y} {vbot m2 -3.0 6.1 vtop m2 -3.0 11.9 vpi m2 -3.0 26.6 vni m2 -3.0 37.8} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
foreach p $ports {
    set l [expr {[info exists pin_l($p)] ? $pin_l($p) : "m3"}]
    box values [um [expr {$pin_x($p) - 0.1}]] [um [expr {$pin_y($p) - 0.1}]] [um [expr {$pin_x($p) + 0.1}]] [um [expr {$pin_y($p) + 0.1}]]
    label $p c $l
    port make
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
set report [open tiavo_ring.drc w]
foreach {rule boxes} [drc listall why] {
    puts $report "$rule: [llength $boxes]"
    foreach b [lrange $boxes 0 5] { puts $report "    [lmap v $b {expr {$v / 200.0}}]" }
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
