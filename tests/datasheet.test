package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root scripts lib datasheet.tcl]

set cases [file join $here cases datasheet]
set good [file join $cases run_good]

proc config {{name config.toml}} {
    datasheet::readConfig [file join $::cases $name] $::root
}

proc goodRows {} {
    set config [config]
    datasheet::joinRows $config \
        [datasheet::readTable [file join $::good spec table.md]] \
        [datasheet::readValues [file join $::good spec values.csv] [dict get $config corners]]
}

# Table line of one row
proc tableLine {text name} {
    foreach line [split $text \n] {
        if {[string match "| $name *" $line]} { return $line }
    }
    return ""
}

# Configuration

test datasheet-config-rows {rows, figures and corners in order, a multi-line array read} -body {
    set config [config]
    list [dict keys [dict get $config corners]] \
        [lmap row [dict get $config rows] {dict get $row figure}] \
        [dict get [lindex [dict get $config rows] 5] corners]
} -result {{tt ss_m40} {vco.f_low_mhz loop.locked loop.locked model.bw_min_mhz model.ref_spur_dbc pump.mismatch_pct logic.failures flow.violations} {tt ss_m40}}

test datasheet-config-project {the project's configuration reads, with its included limits} -body {
    set config [datasheet::readConfig [file join $root signoff skilo.toml] $root]
    set names [lmap row [dict get $config rows] {dict get $row name}]
    list [dict keys [dict get $config corners]] [expr {"range_low" in $names}] [expr {"pump_gain" in $names}]
} -result {{tt ss_m40 ff} 1 1}

test datasheet-config-garbled {a line without its equals sign fails} -body {
    config config_garbled.toml
} -returnCodes error -match glob -result {*config_garbled.toml:27: cannot read the line*}

test datasheet-config-missing {a missing configuration fails} -body {
    config absent.toml
} -returnCodes error -match glob -result {*cannot read configuration*}

# Rows and their figures

test datasheet-rows-good {the typed run gives every row, in order, with its figures by corner} -body {
    set rows [goodRows]
    list [dict keys $rows] \
        [dict get $rows range_low figures] \
        [dict get $rows lock_tt figures] \
        [dict get $rows lock_corners figures] \
        [dict get $rows ref_spur figures]
} -result {{range_low lock_tt lock_corners bandwidth_low ref_spur pump_mismatch logic_bench flow_routed} {tt {{2687.57 {}}} ss_m40 {{2566.49 {}}}} {tt {{1.0 {}}}} {tt {{1.0 {}}} ss_m40 {{0.0 {}}}} {}}

test datasheet-rows-sources {each row's source comes from its bench, not from values.csv} -body {
    set rows [goodRows]
    dict map {name row} $rows {lindex [datasheet::source [dict get $row figure]] 0}
} -result {range_low {transistors, extracted bank} lock_tt {transistors, extracted bank} lock_corners {transistors, extracted bank} bandwidth_low {model, fitted to transistor runs on the extracted bank} ref_spur {transistors: detector, pump and filter with the oscillator's measured gain} pump_mismatch {transistors, schematic} logic_bench {RTL in Verilator and Icarus} flow_routed {OpenROAD, routed skilo_ctrl}}

test datasheet-rows-table {the typed run's rows as printed, a pending row marked} -body {
    set rows [goodRows]
    set text [datasheet::specTable $rows [dict get [config] corners] {{skilo:spec:ref_spur {not built yet}}}]
    list [tableLine $text range_low] [tableLine $text pump_mismatch] [tableLine $text ref_spur] [tableLine $text lock_tt]
} -result {{| range_low (MHz) | at most 2904 | 2687.6 | 2566.5 | met | transistors, extracted bank |} {| pump_mismatch (%) | at least -5, at most 5 | -1.0269 to 1.6984 (3sigma of 30 samples) | -1.4234 to 1.6386 (3sigma of 30 samples) | met | transistors, schematic |} {| ref_spur (dBc) | at most -45 |  |  | not measured, pending | transistors: detector, pump and filter with the oscillator's measured gain |} {| lock_tt | at least 1 | 1 |  | met | transistors, extracted bank |}}

test datasheet-rows-checked {the benches' cells.spice agree with the source table} -body {
    datasheet::checkSources [goodRows] $good [dict get [config] corners]
} -result {}

test datasheet-rows-unknown {a row whose bench is not in the source table fails} -body {
    set config [config config_unknown.toml]
    set rows [datasheet::joinRows $config \
        [datasheet::readTable [file join $good spec table.md]] \
        [datasheet::readValues [file join $good spec values.csv] [dict get $config corners]]]
    datasheet::specTable $rows [dict get $config corners] {}
} -returnCodes error -match glob -result {*bench of budget.jitter_ps is not in the source table*}

test datasheet-rows-extracted {a bench that simulated no extracted bank fails where the table says it did} -body {
    datasheet::checkSources [goodRows] [file join $cases run_noextract] [dict get [config] corners]
} -returnCodes error -match glob -result {*vco bench at tt simulated extracted cells {}*}

test datasheet-rows-extra {a figure of a row that the table lacks fails} -body {
    set config [config]
    datasheet::joinRows $config [datasheet::readTable [file join $good spec table.md]] \
        [datasheet::readValues [file join $cases values_extra.csv] [dict get $config corners]]
} -returnCodes error -match glob -result {*row power, which table.md lacks*}

test datasheet-rows-stranger {a table row that no configuration row explains fails} -body {
    set config [config]
    datasheet::joinRows $config [lreplace [datasheet::readTable [file join $good spec table.md]] 0 0 {Something else | at most 1 | 1 |  | tt | 1 | 1 | met}] {}
} -returnCodes error -match glob -result {*matches no spec row*}

# Broken run files

test datasheet-values-missing {a missing values.csv fails} -body {
    datasheet::readValues [file join $cases run_novalues spec values.csv] [dict get [config] corners]
} -returnCodes error -match glob -result {*cannot read*values.csv}

test datasheet-values-garbled {a value that is no number fails} -body {
    datasheet::readValues [file join $cases values_garbled.csv] [dict get [config] corners]
} -returnCodes error -match glob -result {*values_garbled.csv:3: '2566..49' is not a number}

test datasheet-values-short {a line with too few fields fails} -body {
    datasheet::readValues [file join $cases values_short.csv] [dict get [config] corners]
} -returnCodes error -match glob -result {*values_short.csv:7: cannot read the line*}

test datasheet-values-corner {a figure at a corner the configuration lacks fails} -body {
    datasheet::readValues [file join $cases values_corner.csv] [dict get [config] corners]
} -returnCodes error -match glob -result {*'ff' names no corner*}

test datasheet-table-garbled {a table line with a column missing fails} -body {
    datasheet::readTable [file join $cases table_garbled.md]
} -returnCodes error -match glob -result {*table_garbled.md:6: 7 columns instead of 8}

test datasheet-table-header {a table with another header fails} -body {
    datasheet::readTable [file join $cases table_header.md]
} -returnCodes error -match glob -result {*does not begin with signoff's table header}

test datasheet-whole {a folder without report.json is refused unless partial} -body {
    datasheet::generate $good $root [file join $cases config.toml] 0
} -returnCodes error -match glob -result {*is not a whole sign-off run: the folder holds no report.json}

test datasheet-page-partial {a partial run gives the whole page, saying that it is partial} -body {
    set page [datasheet::generate $good $root [file join $cases config.toml] 1 run_good]
    list [regexp {\*\*This is not a whole sign-off run:\*\* the folder holds no report.json\.} $page] \
        [tableLine $page range_low] \
        [regexp -line {^\| skilo_ctrl \(routed\) \| not yet routed \|} $page] \
        [regexp -line {^\| Capacitor and varactor bank \(drawn\) \| [0-9.]+ by [0-9.]+ um \| [0-9]+ \| bounding box of build/gds/bank.gds} $page] \
        [regexp -line {^\| 6 \| band \| band \| 5:0 \| 32 \|} $page]
} -result {1 {| range_low (MHz) | at most 2904 | 2687.6 | 2566.5 | met | transistors, extracted bank |} 1 1 1}

# A copy of the typed run with a report.json
proc wholeRun {notRun} {
    set folder [file join [configure -tmpdir] datasheet_whole]
    file delete -force $folder
    file copy [file join $::good] $folder
    set digest [lindex [exec sha256sum [file join $::cases config.toml]] 0]
    set channel [open [file join $folder report.json] w]
    puts $channel "{\"version\": \"1.6c\", \"name\": \"skilo\", \"verdict\": \"OPEN\", \"not_run\": \[$notRun\],"
    puts $channel " \"inputs\": {\"tests/cases/datasheet/config.toml\": \"$digest\", \"tests/cases/datasheet/absent.sp\": \"00\"}}"
    close $channel
    return $folder
}

test datasheet-page-whole {a run with report.json and every row is whole, its inputs compared} -body {
    set page [datasheet::generate [wholeRun {}] $root [file join $cases config.toml] 0 whole]
    list [regexp {from the run folder whole \(signoff 1\.6c, verdict OPEN\)} $page] \
        [regexp {Of the 2 input files that report.json hashes, 1 differs from the project's (work tree|files)} $page] \
        [regexp {not a whole} $page]
} -result {1 1 0}

test datasheet-page-notrun {a run whose spec check did not run is refused} -body {
    datasheet::generate [wholeRun {"spec"}] $root [file join $cases config.toml] 0 whole
} -returnCodes error -match glob -result {*report.json says the spec check was not run}

# Figures from the bench logs

test datasheet-figure-log {a figure is read from signoff's logs alone} -body {
    list [datasheet::benchFigure $good vco tt supply_ma] [datasheet::benchFigure $good vco ss_m40 supply_ma] [datasheet::benchFigure $good buf tt buf_ma]
} -result {6.5 3.25 {}}

test datasheet-figure-twice {a figure printed twice with different values fails} -body {
    datasheet::benchFigure [file join $cases run_twice] buf tt buf_ma
} -returnCodes error -match glob -result {*printed buf_ma as 5.0, 5.5}

test datasheet-figure-absent {a bench that ran but did not print the figure fails} -body {
    datasheet::benchFigure $good loop tt supply_ma
} -returnCodes error -match glob -result {*loop bench at tt printed no supply_ma}

test datasheet-currents {18 mW at 1.8 V and 17.1 mW at 1.71 V are both 10 mA, and 1250 uA is 1.25 mA} -body {
    lassign [datasheet::currentTable $good [dict get [config] corners]] text missing
    list [tableLine $text Total,] [tableLine $text Regulator,] [tableLine $text Charge] [lsearch -inline -glob $missing {LO buffers*}]
} -result {{| Total, from the 1.8 V rail in lock | 10 (18 mW) | 10 (17.1 mW) | loop bench, power_mw over vdd, transistors |} {| Regulator, with the oscillator and divide-by-two as its load | 6.5 | 3.25 | vco bench, supply_ma, code 32, mean of vctrl 0.5 and 1.2 V |} {| Charge pump, its reference and bleed | 1.25 | 1.1 | pump bench, supply_ua, both switches open, bleed on, output at 0.85 V |} {LO buffers, 200 fF a port: the buf bench, which prints buf_ma, did not run}}

# Printing

test datasheet-number {five significant digits, integers bare} -body {
    lmap value {2687.57 0.0 18.0 -1.0269053758754856 1.13231 -45} {datasheet::number $value}
} -result {2687.6 0 18 -1.0269 1.1323 -45}

test datasheet-range-order {the least value comes first in either order} -body {
    list [datasheet::figureCell {{2 q} {1 q}}] [datasheet::figureCell {{1 q} {2 q}}] [datasheet::figureCell {{-3 {}}}]
} -result {{1 to 2 (q)} {1 to 2 (q)} -3}

test datasheet-status {the netlist signoff names is dropped, stretch kept} -body {
    list [datasheet::status {met on the schematic (stretch)} 0] [datasheet::status {missed on the schematic} 1] [datasheet::status met 0]
} -result {{met (stretch)} {missed, pending} met}

# Design facts against the design

test datasheet-registers-rtl {the register table matches rtl/skilo_ctrl.sv} -body {
    datasheet::registerDifferences [file join $root rtl skilo_ctrl.sv]
} -result {}

test datasheet-registers-moved {a moved address and a changed reset are caught} -body {
    datasheet::registerDifferences [file join $cases ctrl_moved.sv]
} -result "icp is at address 5 here and 9 in the RTL\nband resets to 32 here and 31 in the RTL"

test datasheet-registers-swapped {a ctrl reset bit and swapped status bits are caught} -body {
    datasheet::registerDifferences [file join $cases ctrl_swapped.sv]
} -result "ctrl.en resets to 0 here and 1 in the RTL\nstatus.vlo is bit 4 here and 5 in the RTL\nstatus.vhi is bit 5 here and 4 in the RTL"

test datasheet-ports-schematic {the port table matches xschem/skilo.sch} -body {
    datasheet::portDifferences [file join $root xschem skilo.sch]
} -result {}

test datasheet-ports-changed {a pin missing and a direction changed are caught} -body {
    datasheet::portDifferences [file join $cases ports_changed.sch]
} -result "rst_n is an input here and an output in the schematic\nlo_qn is not a pin of the schematic"

test datasheet-rtl-missing {a missing RTL file fails} -body {
    datasheet::registerDifferences [file join $cases absent.sv]
} -returnCodes error -match glob -result {*cannot read*}

file delete -force [file join [configure -tmpdir] datasheet_whole]
cleanupTests
