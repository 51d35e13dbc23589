package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib flow.tcl]
set cases [file join $here cases flow]

proc excerpt {name} {
    flow::readFile [file join $::cases $name]
}

# Routing and antenna violations

test flow-violations-known {the last router count plus the antenna nets} -body {
    set text [excerpt route_markers.log]
    list [flow::routeViolations $text] [flow::antennaViolations $text] [flow::violations $text $text]
} -result {3 2 5}

test flow-violations-clean {a clean route after a dirty first iteration reads zero} -body {
    set text [excerpt route_clean.log]
    flow::violations $text $text
} -result 0

test flow-violations-no-router {a log without the router's count fails} -body {
    set text [excerpt route_no_drc.log]
    flow::violations $text $text
} -returnCodes error -match glob -result {*no detailed routing violation count*}

test flow-violations-no-antenna {a log without the antenna check fails} -body {
    set text [excerpt route_no_antenna.log]
    flow::violations $text $text
} -returnCodes error -match glob -result {*no antenna check*}

test flow-violations-garbled {a garbled count fails} -body {
    flow::routeViolations [excerpt route_garbled.log]
} -returnCodes error -match glob -result {*'3x' is not a count*}

test flow-violations-missing-file {a missing log fails} -body {
    flow::readFile [file join $cases no_such.log]
} -returnCodes error -match glob -result {*cannot read*}

# Slack

test flow-slack-negative {a violated path reads negative} -body {
    flow::worst [flow::slacks [excerpt slack_negative.rpt]]
} -result -0.123

test flow-slack-positive {a met path reads positive} -body {
    flow::worst [flow::slacks [excerpt slack_positive.rpt]]
} -result 0.456

test flow-slack-worst-ab {worst of two, met path first} -body {
    set slacks [flow::slacks [excerpt slack_two_ab.rpt]]
    list $slacks [flow::worst $slacks]
} -result {{0.8 -0.2} -0.2}

test flow-slack-worst-ba {worst of two, violated path first} -body {
    set slacks [flow::slacks [excerpt slack_two_ba.rpt]]
    list $slacks [flow::worst $slacks]
} -result {{-0.2 0.8} -0.2}

test flow-slack-missing {a report without a path fails} -body {
    flow::slacks [excerpt slack_missing.rpt]
} -returnCodes error -match glob -result {*holds no path*}

test flow-slack-garbled {a garbled slack fails} -body {
    flow::slacks [excerpt slack_garbled.rpt]
} -returnCodes error -match glob -result {*'0.4o5' is not a number*}

test flow-slack-wrong-sign {a negative slack marked met fails} -body {
    flow::slacks [excerpt slack_wrong_sign.rpt]
} -returnCodes error -match glob -result {*marked MET*}

test flow-worst-empty {no value has no worst} -body {
    flow::worst {}
} -returnCodes error -match glob -result {*no value*}

# Area and cells

test flow-cells-known {logic cells and their area, fill and tap cells left out, from the last table} -body {
    flow::logic [excerpt final_report.log]
} -result {100 1000.3}

test flow-cells-miscount {rows that do not add up to the total fail} -body {
    flow::cells [excerpt final_report_miscount.log]
} -returnCodes error -match glob -result {*do not add up*}

test flow-cells-garbled {a garbled count fails} -body {
    flow::cells [excerpt final_report_garbled.log]
} -returnCodes error -match glob -result {*'2O' is not a count*}

test flow-cells-missing {a report without the cell usage fails} -body {
    flow::area [excerpt final_report_no_usage.log]
} -returnCodes error -match glob -result {*no cell usage report*}

cleanupTests
