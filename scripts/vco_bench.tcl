# vco bench: benches/vco.sp over four code ranges and benches/startup.sp at two codes, four runs at a time, then the figures of vco_post.tcl and startup_post.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib wave.tcl]
source [file join $here lib vco.tcl]
source [file join $here lib model.tcl]

model::signoffSettings vco_bench {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set work [file normalize $env(SIGNOFF_DIR)]

# SKILO_VCO_RUN=startup runs the start-up runs alone, for the crossings
set parts {band startup}
if {[info exists env(SKILO_VCO_RUN)]} {
    if {$env(SKILO_VCO_RUN) ne "startup"} {
        puts stderr "vco_bench: SKILO_VCO_RUN may only be startup, not '$env(SKILO_VCO_RUN)'"
        exit 1
    }
    set parts startup
}

# The 130 band runs of one deck follow one another, each from its own operating point,
# so the codes are split into four ranges. At most two ngspice processes run at once:
# the ranges and the start-up runs at the two end codes follow one another in two places.
if {[catch {
    set jobs {}
    if {"band" in $parts} {
        set channel [open [file join $root benches vco.sp]]
        set text [read $channel]
        close $channel

        # One operating point at code 0 gives every band run its .nodeset lines, so each
        # run's own operating point takes a few Newton steps instead of gmin stepping.
        set seed [vco::seedDeck $text $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
        set nodesets [vco::nodesets [model::ngspice $work vco_seed $seed]]

        foreach {first final} {0 15 16 31 32 47 48 63} {
            lappend jobs vco_${first}_$final [vco::partDeck $text $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $first $final $nodesets]
        }
    }
    set channel [open [file join $root benches startup.sp]]
    set text [read $channel]
    close $channel
    foreach code $startup::codes {
        lappend jobs startup_$code [startup::deck $text $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $code]
    }
    vco::runAll $work $jobs 2
} message]} {
    puts stderr "vco_bench: $message"
    exit 1
}

foreach post [lmap part $parts {expr {$part eq "band" ? "vco_post" : "startup_post"}}] {
    if {[catch {exec [info nameofexecutable] [file join $here $post.tcl] 2>@1} output]} {
        puts stderr "vco_bench: $output"
        exit 1
    }
    puts $output
}
puts [format "bench_cpu_s = %.1f" [model::cpuSeconds]]
