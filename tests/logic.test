package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib wave.tcl]
source [file join $root scripts lib logicbench.tcl]
set work [file join $root build tests logic]
file mkdir $work

# Icarus testbench run with parameter overrides, giving its error count
proc icarus_run {name settings} {
    global root work
    set image [file join $work $name.vvp]
    set overrides {}
    foreach {parameter value} $settings {
        lappend overrides -P skilo_ctrl_tb.$parameter=$value
    }
    exec iverilog -g2012 -I [file join $root tests rtl] -o $image {*}$overrides \
        [file join $root tests rtl skilo_ctrl_tb.sv] [file join $root rtl skilo_ctrl.sv] 2>@1
    set log [exec vvp -n $image]
    set channel [open [file join $work $name.log] w]
    puts $channel $log
    close $channel
    if {![regexp {checks = (\d+)} $log -> checks] || ![regexp {errors = (\d+)} $log -> errors]} {
        error "$name: no summary in the testbench log"
    }
    if {$errors > 0} {
        puts [join [regexp -all -inline -line {^FAIL.*$} $log] \n]
    }
    return [list errors $errors enough_checks [expr {$checks >= 40}]]
}

set passed {errors 0 enough_checks 1}

test logic-product-word {product reset values with dither, preset start} -body {
    icarus_run product {}
} -result $passed

test logic-integer-word {frac 0 then the smallest word, with dither} -body {
    icarus_run integer {FRAC 0 NINT2 15 FRAC2 1}
} -result $passed

test logic-top-word {largest frac without dither, then nint 12 and one half} -body {
    icarus_run top {FRAC 1048575 CTRL 6 NINT2 12 FRAC2 524288}
} -result $passed

test logic-smallest-word {frac 1 without dither, band and icp at their ends} -body {
    icarus_run smallest {FRAC 1 CTRL 6 BAND 63 ICP 7}
} -result $passed

test logic-no-preset {without preset only a ctrl.en write raises en} -body {
    icarus_run no_preset {PRESET 0 BAND 0 ICP 0}
} -result $passed

test logic-zero-seed {a zero dither seed still dithers} -body {
    icarus_run zero_seed {SEED 0 FRAC 699050}
} -result $passed

test logic-lint {Verilator lint with every warning is clean} -body {
    exec verilator --lint-only -Wall \
        [file join $root rtl skilo_ctrl_cosim.v] [file join $root rtl skilo_ctrl.sv] 2>@1
    return clean
} -result clean

test logic-synthesis {yosys maps skilo_ctrl to generic gates without latches} -body {
    set script [file join $work synth.ys]
    set channel [open $script w]
    puts $channel "read_slang [file join $root rtl skilo_ctrl.sv] --top skilo_ctrl"
    puts $channel "synth -top skilo_ctrl -flatten"
    puts $channel "stat"
    close $channel
    set log [file join $work synth.log]
    set env(TMPDIR) /tmp
    exec yosys -q -l $log $script
    set channel [open $log]
    set text [read $channel]
    close $channel
    set counts [regexp -all -inline -line {^\s+(\d+) cells$} $text]
    if {$counts eq ""} {
        error "no cell count in $log"
    }
    puts "skilo_ctrl: [lindex $counts end] generic cells"
    list latches [regexp -nocase {\$_?(dlatch|adlatch|sr_)} $text] flops [regexp {\$_DFF} $text]
} -result {latches 0 flops 1}

# d_cosim deck on a library with its own reset values
test logic-cosim {d_cosim preset start clears on the first ref edge and releases hold on the second; m and a change just after fdiv} -body {
    set folder [file join $work cosim]
    file delete -force $folder
    file mkdir $folder
    exec [file join $root scripts build_cosim.sh] $folder \
        BAND_RESET=45 ICP_RESET=5 FRAC_RESET=524288 CTRL_RESET=6
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    close $channel
    set here [pwd]
    cd $folder
    catch {exec ngspice -b [file join $root tests cases logic_cosim.sp] > ngspice.log 2>@1}
    cd $here
    set data [wave::read [file join $folder logic_cosim.txt]]
    set times [dict get $data time]

    set release [lindex [wave::crossings $times [dict get $data rst_level] 0.9 rise] 0]
    set refEdges [wave::crossings $times [dict get $data ref_level] 0.9 rise]
    set fdivEdges [wave::crossings $times [dict get $data fdiv_level] 0.5 rise]
    lassign [lmap edge $refEdges {expr {$edge > $release ? $edge : [continue]}}] firstRef secondRef
    set holdFall [lindex [wave::crossings $times [dict get $data hold_level] 0.5 fall] 0]
    set clrbRise [lindex [wave::crossings $times [dict get $data clrb_level] 0.5 rise] 0]
    set rstbRise [lindex [wave::crossings $times [dict get $data rstb_level] 0.5 rise] 0]
    set enRise [lindex [wave::crossings $times [dict get $data en_level] 0.5 rise] 0]

    # Ratio changes and the fdiv edge before each
    set changes 0
    set late 0
    set previous [lindex [dict get $data ratio] 0]
    foreach time $times ratio [dict get $data ratio] {
        if {abs($ratio - $previous) > 0.5 && $time > $rstbRise} {
            incr changes
            set before [lindex [lmap edge $fdivEdges {expr {$edge <= $time ? $edge : [continue]}}] end]
            if {$before eq "" || $time - $before > 2e-9} {
                incr late
            }
        }
        set previous $ratio
    }

    # Ratio of each divider period after the release
    set sum 0.0
    set periods 0
    foreach edge [lrange [lmap edge $fdivEdges {expr {$edge > $rstbRise ? $edge : [continue]}}] 0 end-1] {
        set index [lsearch -bisect -real $times [expr {$edge + 1e-9}]]
        set sum [expr {$sum + [lindex [dict get $data ratio] $index]}]
        incr periods
    }
    set average [expr {$sum / $periods}]

    list \
        first_edge_ok [expr {abs($enRise - $firstRef) < 1e-9 && abs($clrbRise - $firstRef) < 1e-9}] \
        second_edge_ok [expr {abs($holdFall - $secondRef) < 1e-9 && abs($rstbRise - $secondRef) < 1e-9}] \
        enough_changes [expr {$changes >= 20}] late_changes $late \
        average_ok [expr {abs($average - 15.5) < 8.0 / $periods}] \
        code [expr {round([lindex [dict get $data code] end])}] \
        icp [expr {round([lindex [dict get $data icp] end])}]
} -result {first_edge_ok 1 second_edge_ok 1 enough_changes 1 late_changes 0 average_ok 1 code 45 icp 5}

# Logic bench readers
proc case_text {name} {
    global root
    set channel [open [file join $root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

test logic-table-good {the vco table gives 64 codes with both ends as written} -body {
    set rows [logicbench::read_table [file join $root tests cases logic_vco_tt.txt]]
    list [llength $rows] [lindex $rows 0] [lindex $rows 63 1]
} -result {64 {0 3225.315 3250.144 35.470} 2726.008}

test logic-table-garbled {a table with a letter in a number fails} -body {
    logicbench::read_table [file join $root tests cases logic_vco_garbled.txt]
} -returnCodes error -match glob -result {*'3038.7l6' is not a number*}

test logic-table-short {a table missing its last code fails} -body {
    logicbench::read_table [file join $root tests cases logic_vco_short.txt]
} -returnCodes error -match glob -result {*holds 63 codes, not 64*}

test logic-table-swapped {a table with its two tuning columns swapped fails} -body {
    logicbench::read_table [file join $root tests cases logic_vco_swapped.txt]
} -returnCodes error -match glob -result {*code 0 does not rise with vctrl*}

test logic-table-missing {a missing table fails} -body {
    logicbench::read_table [file join $root tests cases logic_vco_nothere.txt]
} -returnCodes error -match glob -result {*cannot read*}

test logic-case-good {a case log gives its checks, failures and figures} -body {
    set result [logicbench::parse_case demo [case_text logic_case_good.log]]
    list [dict get $result checks] [dict get $result failures] [dict get $result failed] \
        [dict get $result figures]
} -result {3 1 {{second_check: band register 32, bank 32, nearest code 33}} {lock_time_us 124.805}}

test logic-case-other {a log of another case fails} -body {
    logicbench::parse_case other [case_text logic_case_good.log]
} -returnCodes error -match glob -result {*a check of case demo*}

test logic-case-garbled {an unknown line fails} -body {
    logicbench::parse_case demo [case_text logic_case_garbled.log]
} -returnCodes error -match glob -result {*unparsed line 'check demo second_check passed'*}

test logic-case-nosummary {a log cut before its summary fails} -body {
    logicbench::parse_case demo [case_text logic_case_nosummary.log]
} -returnCodes error -match glob -result {*no summary line*}

test logic-case-miscount {a summary that disagrees with the checks fails} -body {
    logicbench::parse_case demo [case_text logic_case_miscount.log]
} -returnCodes error -match glob -result {*says 2 checks and 0 failures*}

test logic-reset-good {the reset log gives its count} -body {
    logicbench::parse_reset [case_text logic_reset_good.log]
} -result 2

test logic-reset-nocount {a reset log without its count fails} -body {
    logicbench::parse_reset [case_text logic_reset_nocount.log]
} -returnCodes error -match glob -result {*no count*}

test logic-bench-no-tool {the bench fails at once when its simulators cannot be found} -body {
    set folder [file join $work no_tool]
    file mkdir $folder
    set code [catch {exec env PATH=$folder SIGNOFF_DIR=$folder [info nameofexecutable] \
        [file join $root scripts logic_bench.tcl] 2>@1} message]
    list $code [string match {*verilator is not installed*} $message]
} -result {1 1}

cleanupTests
