# Bandwidth bench: the linear loop over the searched codes at one corner, without the model's fit

set here [file dirname [file normalize [info script]]]
source [file join $here lib model.tcl]

model::signoffSettings bandwidth_bench {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
set work [file normalize $env(SIGNOFF_DIR)]

proc report {name value} {
    puts "$name = $value"
    flush stdout
}

# channel at reset
set nint 15
set frac 349525

if {[catch {model::bandwidthFigures $work $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD) $nint $frac} linear]} {
    puts stderr "bandwidth_bench: $linear"
    exit 1
}

set served [dict get $linear served]
foreach key {bw_min_mhz bw_max_mhz peaking_db phase_margin_deg} {
    report $key [dict get $served $key]
}
report bw_vctrl_min_v [dict get $served vctrl_min_v]
report bw_vctrl_max_v [dict get $served vctrl_max_v]
foreach line [model::channelLines $served] {
    puts $line
}
report band_start_code [dict get $linear start]
report band_codes [dict size [dict get $linear codes]]
report vco_runs [llength [lsearch -all -glob [dict keys [dict get $linear runs]] vco_*]]
report bench_cpu_s [format %.1f [model::cpuSeconds]]
