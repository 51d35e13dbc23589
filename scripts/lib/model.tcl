# Behavioural loop model: block characterisation, fits and runs

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] compare.tcl]
source [file join [file dirname [info script]] linear.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable reference 96e6
    variable centre 0.85

    # first-cut figures, for a block whose cell is not in the netlist or a divider that gives no edge
    variable firstCut {
        vco {r0 0.461509 r1 0 r2 0 rs 0 gcode 0 ccentre 0 scentre 0 vcentre 0.85 vmin 0.1 vmax 1.6
             knots {0.1 1.6} values {-15e6 15e6} slopes {20e6 20e6} k10 20e6 k11 0}
        pump {iup 400e-6 sup 0 hup 0.1 idn 400e-6 sdn 0 hdn 0.1 ibleed 70e-6 sbleed 0 hbleed 0.1 ghold 1e-3 vhold 0.85
              cap {0.3 1.5e-12 1.5 1.5e-12}}
        divider 300e-12
    }

    # XSPICE delays
    variable delays {bridge 1e-12 gate 40e-12 flop 60e-12 detector 60e-12 reset 200e-12 pump 50e-12 logic 0.4e-9}

    # vctrl levels of the in-range codes' sweeps, and the channel edges at the LO
    variable windowLevels {0.5 0.675 0.85 1.025 1.2}
    variable channelLow 1452e6
    variable channelHigh 1492e6
}

foreach part {fit edges ngspice characterise runs linear lock settle oscnoise} {
    source [file join [file dirname [info script]] model_$part.tcl]
}
unset part
source [file join [file dirname [info script]] model_budget.tcl]
source [file join [file dirname [info script]] model_spur.tcl]
