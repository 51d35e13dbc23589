# skilo model and loop benches
# usage: tclsh scripts/loop.tcl model|loop   (run by signoff at one corner)

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib wave.tcl]
source [file join $here lib model.tcl]
source [file join $here lib loopdeck.tcl]
source [file join $here lib divider.tcl]

set mode [lindex $argv 0]
if {$mode ni {model loop}} {
    error "loop: the mode must be model or loop, not '$mode'"
}
lassign [model::signoffSettings loop {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD}] \
    header netlist work corner vdd

# channel at reset
set nint 15
set frac 349525
set icp 1
set period [expr {1.0 / 96e6}]
set step 100e-12

# transistor pair: SKILO_LOOP_RUN=long gives the finer pair of make loop-long
set warmup 3
set runLength short
if {[info exists env(SKILO_LOOP_RUN)] && $env(SKILO_LOOP_RUN) ne ""} {
    set runLength $env(SKILO_LOOP_RUN)
}
# (fine is the short pair at the long pair's tolerance and step, to compare the two). The model's
# step response peaks near the tenth cycle after the step and is down to three quarters of its peak
# by the twentieth, so the short pair measures 20 cycles.
set fineStep 6e-12
switch -- $runLength {
    short { set cycles 20; set reltol 1e-3; set maxStep 16e-12 }
    fine { set cycles 20; set reltol 1e-4; set maxStep $fineStep }
    long { set cycles 40; set reltol 1e-4; set maxStep $fineStep }
    default { error "loop: SKILO_LOOP_RUN must be short, fine or long, not '$runLength'" }
}

proc report {name value} {
    puts "$name = $value"
    flush stdout
}

# characterise and fit at this corner. The loop bench runs the model at the preset code alone, so
# its fit sweeps that code only and takes its neighbours at the centre vctrl.
if {$mode eq "model"} {
    model::buildAhead [file join $work model cosim_ahead] $nint $frac $icp
}
set fit [model::fitCorner [file join $work fit] $header $netlist $vdd $nint $frac [expr {$mode eq "model"}]]
set code [dict get $fit preset]
set vstart [dict get $fit vstart]
report preset_code $code
report vstart_v [format %.4f $vstart]

set shared [model::prepare [file join $work model] $header $netlist $vdd $fit $nint $frac $icp]

source [file join $here ${mode}_bench.tcl]
