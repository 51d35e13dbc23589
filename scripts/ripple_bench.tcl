# ripple bench: the band search deck, the lock offset deck at the tuning it found and the sideband deck at its code, tuning and lock offset, then the figures of ripple_post.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here ripple_post.tcl]
namespace eval model [list variable root $root]
source [file join $here lib model_ngspice.tcl]

model::signoffSettings ripple_bench {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set work [file normalize $env(SIGNOFF_DIR)]

# No progress lines in the logs
set quiet {{set norefvalue}}

# The band search's short runs leave out the detector and pump, and the lock runs the
# oscillator and the blocks it feeds, since either would add to each point's cost. The
# sideband run takes everything.
if {[catch {
    set text [ripple::readLog [file join $root benches ripple.sp]]
    model::finish [model::launch $work search [ripple::deck $text $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] $quiet]
    lassign [ripple::searchLog [file join $work search.log]] -> code tune

    set text [ripple::readLog [file join $root benches ripple_lock.sp]]
    set settings [ripple::lockSettings $tune]
    model::finish [model::launch $work lock [ripple::deck $text $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $settings] $quiet]
    set offset [dict get [ripple::lockLog [file join $work lock.log]] offset]

    set text [ripple::readLog [file join $root benches ripple_sideband.sp]]
    set settings [ripple::sidebandSettings $code $tune $offset]
    model::finish [model::launch $work sideband [ripple::deck $text $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $settings] $quiet]
} message]} {
    puts stderr "ripple_bench: $message"
    exit 1
}

if {[catch {exec [info nameofexecutable] [file join $here ripple_post.tcl] 2>@1} output]} {
    puts stderr "ripple_bench: $output"
    exit 1
}
puts $output
puts [format "bench_cpu_s = %.1f" [model::cpuSeconds]]
