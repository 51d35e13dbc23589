# vco bench: benches/vco.sp over four code ranges and benches/startup.sp at two codes side by side, then the figures of vco_post.tcl and startup_post.tcl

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

# The 130 runs of one deck follow one another, each from its own operating point, so
# four ngspice processes over a quarter of the codes each take a quarter of the time.
# The start-up runs at the two end codes are short and run beside them.
if {[catch {
    set handles {}
    if {"band" in $parts} {
        set channel [open [file join $root benches vco.sp]]
        set text [read $channel]
        close $channel
        foreach {first final} {0 15 16 31 32 47 48 63} {
            set deck [vco::partDeck $text $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $first $final]
            lappend handles [model::launch $work vco_${first}_$final $deck]
        }
    }
    set channel [open [file join $root benches startup.sp]]
    set text [read $channel]
    close $channel
    foreach code $startup::codes {
        set deck [startup::deck $text $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $code]
        lappend handles [model::launch $work startup_$code $deck]
    }
    foreach handle $handles {
        model::finish $handle
    }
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
