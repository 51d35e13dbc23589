# Writes the xschem symbols of the blocks and the top schematic xschem/skilo.sch
# usage: tclsh scripts/schematic.tcl [output folder]

set folder [expr {$argc ? [lindex $argv 0] : [file join [file dirname [info script]] .. xschem]}]
file mkdir $folder

# Block ports in order, each name:direction
set blocks {
    ldo        {vdd:io vss:io vref:in en:in vreg:out nbias:out}
    vco        {vreg:io vss:io vctrl:in tp:io tn:io}
    bank       {tp:io tn:io vctrl:in vreg:io vss:io t6:in t5:in t4:in t3:in t2:in t1:in t0:in b2:in b1:in b0:in}
    coil       {tp:io tn:io ct:io}
    div2       {vreg:io vss:io nbias:in ckp:in ckn:in ip:out in:out qp:out qn:out}
    buf        {vdd:io vss:io nbias:in ip:in in:in qp:in qn:in lo_ip:out lo_in:out lo_qp:out lo_qn:out}
    c2c        {vdd:io vss:io ip:in in:in ck:out}
    mmd        {vdd:io vss:io ck:in rstb:in m3:in m2:in m1:in m0:in a1:in a0:in fdiv:out}
    pfd        {vdd:io vss:io ref:in fdiv:in up:out upb:out dn:out dnb:out}
    pump       {vdd:io vss:io vref:in up:in upb:in dn:in dnb:in icp2:in icp1:in icp0:in hold:in out:io vlo:out vhi:out}
    filt       {in:io vctrl:io vss:io}
    skilo_ctrl {vdd:io vss:io ref:in fdiv:in rst_n:in sclk:in sen:in sdi:in preset:in vlo:in vhi:in
                sdo:out en:out rstb:out hold:out m3:out m2:out m1:out m0:out a1:out a0:out
                t6:out t5:out t4:out t3:out t2:out t1:out t0:out b2:out b1:out b0:out
                icp2:out icp1:out icp0:out}
}

set controls {en rstb hold m3 m2 m1 m0 a1 a0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 icp2 icp1 icp0}

# Instances: name block {port net ...}; a port left out takes the net of its own name
set instances {
    xldo   ldo   {en en_b}
    xvco   vco   {}
    xbank  bank  {t6 t6_b t5 t5_b t4 t4_b t3 t3_b t2 t2_b t1 t1_b t0 t0_b b2 b2_b b1 b1_b b0 b0_b}
    xcoil  coil  {}
    xdiv2  div2  {ckp tp ckn tn}
    xbuf   buf   {}
    xc2c   c2c   {}
    xmmd   mmd   {rstb rstb_b m3 m3_b m2 m2_b m1 m1_b m0 m0_b a1 a1_b a0 a0_b}
    xpfd   pfd   {ref ref_b}
    xpump  pump  {icp2 icp2_b icp1 icp1_b icp0 icp0_b hold hold_b out node_a}
    xfilt  filt  {in node_a}
    xctrl  skilo_ctrl {ref ref_b fdiv fdiv_b}
}

set topPorts {vdd:io vss:io vref:in ref:in rst_n:in sclk:in sen:in sdi:in preset:in
              sdo:out lo_ip:out lo_in:out lo_qp:out lo_qn:out}

# Estimated wire loads to vss, fF
set wires {tp 6 tn 6 ip 12 in 12 qp 8 qn 8 ck 4 fdiv 6 fdiv_b 20 ref_b 10 vctrl 8 node_a 5 up 3 upb 3 dn 3 dnb 3}

proc header {channel} {
    puts $channel "v {xschem version=3.4.4 file_version=1.2}"
}

proc writeSymbol {folder name ports} {
    set left {}
    set right {}
    foreach entry $ports {
        lassign [split $entry :] pin direction
        if {$direction eq "out"} { lappend right $pin } else { lappend left $pin }
    }
    set rows [expr {max([llength $left], [llength $right])}]
    set half [expr {10 * $rows + 10}]
    set channel [open [file join $folder $name.sym] w]
    header $channel
    puts $channel "G {}"
    puts $channel "K {type=primitive\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"}"
    puts $channel "V {}\nS {}\nE {}"
    puts $channel "B 4 -80 -$half 80 $half {}"
    foreach entry $ports {
        lassign [split $entry :] pin direction
        set side [expr {$direction eq "out" ? $right : $left}]
        set y [expr {-$half + 20 + 20 * [lsearch -exact $side $pin]}]
        set x [expr {$direction eq "out" ? 100 : -100}]
        set dir [dict get {in in out out io inout} $direction]
        puts $channel "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$pin dir=$dir}"
        puts $channel "L 4 [expr {$x < 0 ? -100 : 80}] $y [expr {$x < 0 ? -80 : 100}] $y {}"
        set textX [expr {$x < 0 ? -75 : 75}]
        puts $channel "T {$pin} $textX [expr {$y - 6}] 0 [expr {$x < 0 ? 0 : 1}] 0.15 0.15 {}"
    }
    puts $channel "T {@symname} -30 [expr {-$half - 20}] 0 0 0.25 0.25 {}"
    puts $channel "T {@name} -30 [expr {$half + 5}] 0 0 0.2 0.2 {}"
    close $channel
}

# pin positions of a symbol placed at (x, y)
proc pinPlaces {ports x y} {
    set left {}
    set right {}
    foreach entry $ports {
        lassign [split $entry :] pin direction
        if {$direction eq "out"} { lappend right $pin } else { lappend left $pin }
    }
    set rows [expr {max([llength $left], [llength $right])}]
    set half [expr {10 * $rows + 10}]
    set places {}
    foreach entry $ports {
        lassign [split $entry :] pin direction
        set side [expr {$direction eq "out" ? $right : $left}]
        set py [expr {$y - $half + 20 + 20 * [lsearch -exact $side $pin]}]
        set px [expr {$direction eq "out" ? $x + 100 : $x - 100}]
        lappend places $pin $px $py [expr {$direction eq "out"}]
    }
    return $places
}

foreach {name ports} $blocks {
    writeSymbol $folder $name $ports
}

# top schematic
set channel [open [file join $folder skilo.sch] w]
header $channel
puts $channel "G {}\nK {}\nV {}\nS {}\nE {}"
puts $channel "T {skilo top level. Generated by scripts/schematic.tcl from its tables; edit them there.} -400 -700 0 0 0.4 0.4 {}"

set label 0
proc label {channel x y net flip} {
    global label
    incr label
    puts $channel "C {lab_pin.sym} $x $y 0 $flip {name=l$label sig_type=std_logic lab=$net}"
}

set column 0
set row 0
foreach {instance block map} $instances {
    set x [expr {400 * $column}]
    set y [expr {500 * $row}]
    puts $channel "C {$block.sym} $x $y 0 0 {name=$instance}"
    foreach {pin px py isOut} [pinPlaces [dict get $blocks $block] $x $y] {
        set net [expr {[dict exists $map $pin] ? [dict get $map $pin] : $pin}]
        label $channel $px $py $net $isOut
    }
    if {[incr column] == 6} {
        set column 0
        incr row
    }
}

# kit buffers between the logic and the analog inputs
set index 0
foreach signal [concat $controls fdiv ref] {
    set x [expr {200 * ($index % 8)}]
    set y [expr {1200 + 120 * ($index / 8)}]
    set cell [expr {$signal in {fdiv ref} ? "clkbuf_4" : "buf_2"}]
    puts $channel "C {sky130_stdcells/$cell.sym} $x $y 0 0 {name=xb_$signal VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}"
    label $channel [expr {$x - 40}] $y $signal 0
    label $channel [expr {$x + 40}] $y ${signal}_b 1
    incr index
}

# wire estimates
set index 0
foreach {net femto} $wires {
    set x [expr {200 * ($index % 8)}]
    set y [expr {1700 + 150 * ($index / 8)}]
    puts $channel "C {capa.sym} $x $y 0 0 {name=cw_$net m=1 value=${femto}f}"
    label $channel $x [expr {$y - 30}] $net 0
    label $channel $x [expr {$y + 30}] vss 0
    incr index
}

# ports
set index 0
foreach entry $topPorts {
    lassign [split $entry :] pin direction
    set symbol [dict get {in ipin.sym out opin.sym io iopin.sym} $direction]
    puts $channel "C {$symbol} -400 [expr {-600 + 30 * $index}] 0 0 {name=p$index lab=$pin}"
    incr index
}
close $channel
