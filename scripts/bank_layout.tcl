# Capacitor and varactor bank, drawn from cells/bank.spice with the kit's device generators

cellname rename (UNNAMED) bank
load bank
snap internal
units microns

# Drawing helpers, all coordinates in um

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# A shape on the P half and its mirror on the N half
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Vertical m1 between two heights, centred on x
proc wire1 {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Horizontal m2 line at height y between x1 and x2
proc line {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Places a kit device with its centre at (x, y); flip mirrors it left to right
proc device {name type x y flip args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    if {$flip} {sideways}
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

# A MIM capacitor placed by its capm rectangle. The generator puts the bottom
# plate's via strip on the right, which shifts the cell centre 0.73 um right.
proc mim {name x1 y1 w l flip} {
    set shift [expr {$flip ? -0.73 : 0.73}]
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x1 + $w / 2.0 + $shift}] [expr {$y1 + $l / 2.0}] $flip \
        w $w l $l wmax 40 lmax 40
}

# Floor plan, P half (the N half mirrors it). Each switch is an array of
# three-finger units, so its junctions and inner wiring scale with the bit. The
# tank capacitors sit against the array and their pulls lie under them, so the
# wire on a switched plate outside the array is short and alike in every row.
# Each segment's inverter and transmission gates sit outside the P trunks, and
# its channel line runs above the capacitors to both varactors, which lie under
# the tank buses.

# Rows from the bottom: the binary bits in the middle, the segments in code
# order alternately below and above them
set rows {t6 t4 t2 t0 b1 b2 b0 t1 t3 t5}
array set units {t 8 b2 4 b1 2 b0 1}
array set capsize {t {6.7 13.4} b2 {6.82 6.82} b1 {3.41 6.82} b0 {3.41 3.41}}
array set pitch {t 20.0 b 12.4}

set busin 21.9
set busout 25.5
set left -53.5

# Trunks on m3: x of the P trunk for vss vreg vctrl park gp; N mirrors vss vreg gn.
# The gp and gn trunks run under the tank buses and through the bottom plates of
# the gate coupling capacitors, so their wire adds to that coupling.
array set trunk {vss -26.3 vreg -28.1 tune -29.9 park -31.7 gate -23.7}

proc row {y0 bit} {
    global units capsize busin trunk
    set segment [string match t* $bit]
    set kind [expr {$segment ? "t" : $bit}]
    set n $units($kind)
    lassign $capsize($kind) w l
    set name $bit

    # Switch units and their gate bars, joined at both ends of the array
    set ys [expr {$y0 + 4.95}]
    set ya [expr {$ys + 0.5}]
    set yc [expr {$ys - 0.5}]
    set side [expr {($n - 1) * 1.6 + 1.29}]
    set xa {}
    set xc {}
    for {set u 0} {$u < $n} {incr u} {
        set xu [expr {($u - ($n - 1) / 2.0) * 3.2}]
        device XS${name}_$u sky130_fd_pr__nfet_01v8 $xu $ys 0 w 2 l 0.15 nf 3
        # strips alternate between the plates, mirrored on the N side of the array
        set s [expr {$xu > 0 ? -1 : 1}]
        lappend xa [expr {$xu - 0.72 * $s}] [expr {$xu + 0.24 * $s}]
        lappend xc [expr {$xu - 0.24 * $s}] [expr {$xu + 0.72 * $s}]
    }
    foreach x $xa {via1 $x $ya}
    foreach x $xc {via1 $x $yc}
    set yt [expr {$y0 + 0.4}]
    rect m1 [expr {-$side - 0.125}] [expr {$ys + 1.16}] [expr {$side + 0.125}] [expr {$ys + 1.39}]
    rect m1 [expr {-$side - 0.125}] [expr {$ys - 1.39}] [expr {$side + 0.125}] [expr {$ys - 1.16}]
    pair m1 [expr {-$side - 0.125}] [expr {$yt - 0.2}] [expr {-$side + 0.125}] [expr {$ys + 1.39}]
    via1 [expr {-$side}] $yt
    via1 $side $yt

    # Tank capacitors against the array, top plates strapped to the tank buses
    set ce [expr {$side + 1.5}]
    mim XC${name}P [expr {-$ce - $w}] [expr {$y0 + 5.1}] $w $l 0
    mim XC${name}N $ce [expr {$y0 + 5.1}] $w $l 1
    pair m4 [expr {-$busin}] [expr {$y0 + 5.6}] [expr {-$ce - $w + 0.3}] [expr {$y0 + 7.8}]

    # Plate lines from the array to the capacitors' bottom plates
    set xv [expr {$ce - 0.55}]
    line [expr {-$xv - 0.25}] [expr {[tcl::mathfunc::max {*}$xa] + 0.25}] $ya
    line [expr {[tcl::mathfunc::min {*}$xc] - 0.25}] $ce $yc
    via2 [expr {-$xv}] $ya
    via2 $xv $yc
    rect m3 [expr {$xv - 0.25}] [expr {$yc - 0.3}] [expr {$ce + 0.23}] [expr {$y0 + 5.0}]

    # Code line
    set xd [expr {$ce + 0.2}]
    set xu [expr {$ce + 4.7}]
    line $::left [expr {$xu + 0.3}] $yt
    box values $::left [expr {$yt - 0.2}] [expr {$::left + 0.6}] [expr {$yt + 0.2}]
    label $name c m2

    # Plate pulls under the capacitors: gates down to the code line, drains up
    # into the bottom plates, sources and wells to the supply lines
    set yd [expr {$y0 + 1.7}]
    device XD${name}P sky130_fd_pr__nfet_01v8 [expr {-$xd}] $yd 0 w 0.42 l 0.15 topc 0 botc 1 viagl 100
    device XD${name}N sky130_fd_pr__nfet_01v8 $xd $yd 1 w 0.42 l 0.15 topc 0 botc 1 viagl 100
    device XU${name}P sky130_fd_pr__pfet_01v8 [expr {-$xu}] $yd 0 w 0.42 l 4 topc 0 botc 1 viagl 100
    device XU${name}N sky130_fd_pr__pfet_01v8 $xu $yd 1 w 0.42 l 4 topc 0 botc 1 viagl 100
    set yvss [expr {$y0 + 3.2}]
    set yvreg [expr {$y0 + 3.8}]
    foreach sign {-1 1} {
        set x1 [expr {$xd * $sign}]
        set x2 [expr {$xu * $sign}]
        wire1 $x1 $yt [expr {$yd - 0.215}]
        via1 $x1 $yt
        wire1 $x2 $yt [expr {$yd - 0.235}]
        via1 $x2 $yt
        foreach x [list [expr {$x1 - 0.22 * $sign}] [expr {$x2 - 2.145 * $sign}]] {
            wire1 $x [expr {$yd + 0.2}] [expr {$y0 + 4.48}]
            via1 $x [expr {$y0 + 4.3}]
            rect m2 [expr {$x - 0.18}] [expr {$y0 + 4.17}] [expr {$x + 0.18}] [expr {$y0 + 4.91}]
            via2 $x [expr {$y0 + 4.75}]
            rect m3 [expr {$x - 0.25}] [expr {$y0 + 4.5}] [expr {$x + 0.25}] [expr {$y0 + 5.0}]
        }
        foreach {x y} [list [expr {$x1 + 0.22 * $sign}] $yvss [expr {$x1 + 0.79 * $sign}] $yvss \
                           [expr {$x2 + 2.145 * $sign}] $yvreg [expr {$x2 + 2.715 * $sign}] $yvreg] {
            wire1 $x [expr {$yd + 0.2}] [expr {$y + 0.18}]
            via1 $x $y
        }
        set xs [expr {$trunk(vss) * -$sign}]
        set xr [expr {$trunk(vreg) * -$sign}]
        set in1 [expr {$x1 + 0.02 * $sign}]
        set in2 [expr {$x2 + 1.94 * $sign}]
        line [expr {min($xs - 0.4, $in1)}] [expr {max($xs + 0.4, $in1)}] $yvss
        line [expr {min($xr - 0.4, $in2)}] [expr {max($xr + 0.4, $in2)}] $yvreg
        via2 $xs $yvss
        via2 $xr $yvreg
    }

    if {$segment} {gain $name $y0}
}

# Segment gain varactors: the control inverter, the gates that put the varactor
# channel on vctrl or on park, the channel's decoupling, and the varactors under
# the tank buses on their gate trunks. Gates are contacted below the devices,
# sources and drains above; x is given from the block's right-hand device.
proc gain {name y0} {
    global trunk
    set bx -35.6
    set yv [expr {$y0 + 4.2}]
    foreach {dev type x params} {
        XG${name}P pfet -13.4 {w 0.84 l 0.15 viagr 100}
        XG${name}N nfet -10.7 {w 0.84 l 0.15}
        XI${name}N nfet -8.3 {w 0.42 l 0.15}
        XI${name}P pfet -5.4 {w 0.84 l 0.15 viagr 100}
        XH${name}N nfet -2.7 {w 0.84 l 0.15}
        XH${name}P pfet 0.0 {w 0.84 l 0.15 viagr 100}
    } {
        device [subst $dev] sky130_fd_pr__${type}_01v8 [expr {$bx + $x}] $yv 0 {*}$params topc 0 botc 1
    }

    # Lines: gates below, sources and drains above
    set y(t) [expr {$y0 + 0.4}]
    set y(n2) [expr {$y0 + 1.2}]
    foreach {net dy} {vss 6.8 vreg 7.6 s 8.4 n 9.2 vctrl 10.0 park 10.8} {
        set y($net) [expr {$y0 + $dy}]
    }
    foreach {net x1 x2} [list n2 -13.6 -2.5 s -13.4 1.6 n -8.3 -5.4 \
            vss -15.45 [expr {$trunk(vss) + 0.4 - $bx}] vreg -13.0 [expr {$trunk(vreg) + 0.4 - $bx}] \
            vctrl -13.8 [expr {$trunk(tune) + 0.4 - $bx}] park -2.7 [expr {$trunk(park) + 0.4 - $bx}]] {
        line [expr {$bx + $x1}] [expr {$bx + $x2}] $y($net)
    }
    foreach {net t} {vss vss vreg vreg vctrl tune park park} {
        via2 $trunk($t) $y($net)
    }

    # Gates down: x, top of the gate contact, line
    foreach {x top net} {-13.4 -0.445 n2 -10.7 -0.425 t -8.3 -0.215 t -5.4 -0.445 t
                         -2.7 -0.425 n2 0.0 -0.445 t} {
        wire1 [expr {$bx + $x}] [expr {$y($net) - 0.18}] [expr {$yv + $top}]
        via1 [expr {$bx + $x}] $y($net)
    }

    # Sources, drains and well ties up: x, top of the strip, line
    foreach {x top net} {-13.62 0.6 vctrl -13.18 0.6 s -12.61 1.05 vreg
                         -10.92 0.575 vctrl -10.48 0.575 s
                         -8.52 0.365 vss -8.08 0.365 n
                         -5.62 0.6 n -5.18 0.6 vreg -4.61 1.05 vreg
                         -2.92 0.575 s -2.48 0.575 park
                         -0.22 0.6 s 0.22 0.6 park 0.79 1.05 vreg} {
        wire1 [expr {$bx + $x}] [expr {$yv + $top - 0.2}] [expr {$y($net) + 0.18}]
        via1 [expr {$bx + $x}] $y($net)
    }

    # Inverter output to the gate line, and the channel line up to its crossing
    set yx [expr {$y0 + 19.3}]
    foreach {x y1 y2} [list -6.85 $y(n2) $y(n) 1.4 $y(s) $yx] {
        wire1 [expr {$bx + $x}] [expr {$y1 - 0.18}] [expr {$y2 + 0.18}]
        via1 [expr {$bx + $x}] $y1
        via1 [expr {$bx + $x}] $y2
    }
    line [expr {$bx - 5.75}] [expr {-$trunk(gate) + 0.6}] $yx

    # Channel decoupling above the devices: bottom plate to vss, top plate to the crossing
    mim XF$name [expr {$bx - 15.4}] [expr {$y0 + 11.6}] 8 8 1
    rect m3 [expr {$bx - 15.4}] [expr {$y(vss) - 0.2}] [expr {$bx - 14.8}] [expr {$y0 + 11.5}]
    via2 [expr {$bx - 15.1}] $y(vss)
    rect m4 [expr {$bx - 7.8}] [expr {$yx - 0.45}] [expr {$bx - 5.3}] [expr {$yx + 0.05}]
    rect m3 [expr {$bx - 5.8}] [expr {$yx - 0.7}] [expr {$bx - 5.2}] [expr {$yx + 0.3}]
    via3 [expr {$bx - 5.5}] [expr {$yx - 0.45}]
    via2 [expr {$bx - 5.5}] [expr {$yx + 0.05}]

    # Varactors under the tank buses: gates down onto the gate trunks, channels up to the crossing
    set yn [expr {$y0 + 16.0}]
    foreach side {P N} x [list $trunk(gate) [expr {-$trunk(gate)}]] {
        device XV${name}$side sky130_fd_pr__nfet_01v8 $x $yn 0 w 1.65 l 0.5 topc 0 botc 1
        wire1 $x [expr {$y0 + 14.02}] [expr {$yn - 0.83}]
        via1 $x [expr {$y0 + 14.2}]
        rect m2 [expr {$x - 0.21}] [expr {$y0 + 13.55}] [expr {$x + 0.21}] [expr {$y0 + 14.33}]
        via2 $x [expr {$y0 + 13.75}]
        foreach dx {-0.395 0.395} {
            wire1 [expr {$x + $dx}] [expr {$yn + 0.78}] [expr {$yx + 0.18}]
            via1 [expr {$x + $dx}] $yx
        }
    }
}

set y0 0.0
foreach bit $rows {
    row $y0 $bit
    set y0 [expr {$y0 + $pitch([string index $bit 0])}]
}
set ytop $y0

# Tank buses and trunks
pair m4 [expr {-$busout}] -2.5 [expr {-$busin}] $ytop
array set rail {vss -17.9 vreg -18.9 park -19.9 gbias -20.9 gp -21.9 gn -22.9}
foreach {net x bottom} [list vss $trunk(vss) $rail(vss) vreg $trunk(vreg) $rail(vreg) \
        gp $trunk(gate) $rail(gp) park $trunk(park) $rail(park) \
        vss [expr {-$trunk(vss)}] -25.5 vreg [expr {-$trunk(vreg)}] $rail(vreg) \
        gn [expr {-$trunk(gate)}] $rail(gn)] {
    rect m3 [expr {$x - 0.4}] [expr {$bottom - 0.3}] [expr {$x + 0.4}] $ytop
    lappend taps($net) $x
}
rect m3 [expr {$trunk(tune) - 0.4}] -1.0 [expr {$trunk(tune) + 0.4}] $ytop

# Gate coupling capacitors under the tank buses, their bottom plates on the gp and gn trunks
mim XCP -24.5 -13.8 12 12 0
mim XCN 12.5 -13.8 12 12 1

# Park decoupling: top plate onto the park trunk, bottom plate to the vss rail
mim XCK -50.5 -16.8 15 15 1
rect m4 -35.9 -9.0 -31.55 -8.5
via3 $trunk(park) -8.75
rect m3 -50.5 [expr {$rail(vss) - 0.3}] -49.9 -16.9
lappend taps(vss) -50.2

# Gate bias filter capacitor: top plate to the gbias rail, bottom plate on the N vss trunk
mim XCG -5.0 -57.0 32 32 0
rect m4 0.05 -25.5 0.55 -20.25
rect m3 0.05 -21.15 0.55 -20.05
via3 0.3 -20.42
lappend taps(gbias) 0.3

# Resistors as series pieces with both ends at the top: pieces, piece length,
# centre x, and the rails of the first and the last piece
set ytop_r -24.6
foreach {name pieces length x first last} {
    XRT 4 16.25 -49.5 vreg park
    XRG 4 25 -44.4 vreg gbias
    XRB 4 21.25 -39.3 park vss
    XRP 2 10 -35.1 gbias gp
    XRN 2 10 -31.9 gbias gn
} {
    set y [expr {$ytop_r - $length / 2.0 - 2.05}]
    device $name sky130_fd_pr__res_high_po_0p35 $x $y 0 w 0.35 l $length nx $pieces
    set bottom [expr {$y - $length / 2.0 - 2.05}]
    set xs {}
    for {set i 0} {$i < $pieces} {incr i} {
        lappend xs [expr {$x + ($i - ($pieces - 1) / 2.0) * 0.83}]
    }
    for {set i 0} {$i < $pieces - 1} {incr i} {
        set x1 [expr {[lindex $xs $i] - 0.125}]
        set x2 [expr {[lindex $xs [expr {$i + 1}]] + 0.125}]
        if {$i % 2 == 0} {
            rect m1 $x1 $bottom $x2 [expr {$bottom + 0.3}]
        } else {
            rect m1 $x1 [expr {$ytop_r - 0.3}] $x2 $ytop_r
        }
    }
    foreach xe [list [lindex $xs 0] [lindex $xs end]] net [list $first $last] {
        wire1 $xe [expr {$ytop_r - 0.3}] [expr {$rail($net) + 0.18}]
        via1 $xe $rail($net)
        lappend taps($net) $xe
    }
}

# Rails, each as long as its taps; trunks and capacitor plates join them through via2
foreach net [array names rail] {
    set xs [lsort -real $taps($net)]
    line [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $rail($net)
}
foreach {net x} [list vss $trunk(vss) vss [expr {-$trunk(vss)}] vss -50.2 vreg $trunk(vreg) \
        vreg [expr {-$trunk(vreg)}] park $trunk(park) gbias 0.3 gp $trunk(gate) \
        gn [expr {-$trunk(gate)}]] {
    via2 $x $rail($net)
}

# Ports
foreach {net layer x} [list tp m4 [expr {-($busin + $busout) / 2}] tn m4 [expr {($busin + $busout) / 2}] \
        vss m3 $trunk(vss) vreg m3 $trunk(vreg) vctrl m3 $trunk(tune)] {
    box values [expr {$x - 0.3}] [expr {$ytop - 2.0}] [expr {$x + 0.3}] [expr {$ytop - 1.0}]
    label $net c $layer
}

gds write build/gds/bank.gds
quit -noprompt
