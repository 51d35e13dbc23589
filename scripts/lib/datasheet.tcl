# Datasheet from a sign-off run: readers, design facts and the page

namespace eval datasheet {

    # Source of each figure, by figure or by bench
    # A kind-models configuration marks every figure "schematic", so the netlist is
    # taken from here instead: key, words for the table, cells the bench must hold
    # as extracted layout (checked against each corner's cells.spice).
    variable sources {
        vco                {transistors, extracted bank}                                            bank
        ripple             {transistors, extracted bank}                                            bank
        bank               {extracted bank}                                                         bank
        pump               {transistors, schematic}                                                 {}
        mmd                {transistors, schematic}                                                 {}
        pfd                {transistors, schematic}                                                 {}
        ldo                {transistors, schematic}                                                 {}
        buf                {transistors, schematic}                                                 {}
        model              {model, fitted to transistor runs on the extracted bank}                 bank
        model.ref_spur_dbc {transistors: detector, pump and filter with the oscillator's measured gain} bank
        model.settled      {model oscillator and dividers with the transistor detector, pump and filter} bank
        model.jitter_ps    {model, an estimate from simulated sensitivities and device noise}       bank
        bandwidth          {linear loop fitted to transistor runs on the extracted bank}             bank
        loop               {transistors, extracted bank}                                            bank
        loop.agreement_pct {model against transistors, extracted bank}                              bank
        logic              {RTL in Verilator and Icarus}                                            {}
        flow               {OpenROAD, routed skilo_ctrl}                                            {}
    }

    # Supply current by block: block, bench, figure, milliamps per unit, conditions;
    # no bench for a block that no bench measures alone
    variable currents {
        {Regulator, with the oscillator and divide-by-two as its load} vco supply_ma 1.0
            {code 32, mean of vctrl 0.5 and 1.2 V}
        {Regulator alone (quiescent)} ldo iq_ma 1.0
            {operating point}
        {Divide-by-two} buf div2_ma 1.0
            {buf bench, from vreg}
        {LO buffers, 200 fF a port} buf buf_ma 1.0
            {buf bench}
        {CML-to-CMOS converter} buf c2c_ma 1.0
            {buf bench}
        {Charge pump, its reference and bleed} pump supply_ua 1e-3
            {both switches open, bleed on, output at 0.85 V}
        {Multi-modulus divider} {} {} {} {}
        {Phase detector} {} {} {} {}
        {skilo_ctrl} {} {} {} {}
    }

    # Plots in doc/plots
    variable plots {
        tuning.png         {Tuning curves: each code's range over vctrl 0.5 to 1.2 V at the three corners (vco bench, transistors, extracted bank)}
        lock.png           {Lock from reset: vctrl during the start-up, the band search and the settling (model)}
        settling.png       {Settling after a 2 ns reference step (model oscillator and dividers, transistor detector, pump and filter)}
        step_tt.png        {Response to a 100 ps reference step at tt, transistors against the model}
        phase_noise_tt.png {Phase noise at the LO by source at tt (an estimate from simulated sensitivities and device noise)}
        bank_layout.png    {The capacitor and varactor bank as drawn}
    }

    # Top-level ports: name, direction, description
    variable ports {
        vdd    inout  {1.8 V supply (1.71 to 1.89 V)}
        vss    inout  {Ground}
        vref   input  {1.20 V bandgap reference, high impedance}
        ref    input  {96 MHz CMOS reference clock}
        rst_n  input  {Reset of the controller, active low}
        sclk   input  {Register port clock, below about 20 MHz}
        sen    input  {Register port enable, high during a frame}
        sdi    input  {Register port data in}
        preset input  {Test input that starts a simulation in lock, tied low in the application}
        sdo    output {Register port data out}
        lock   output {Lock indicator}
        lo_ip  output {I output, positive (CML, 200 fF mixer load)}
        lo_in  output {I output, negative}
        lo_qp  output {Q output, positive}
        lo_qn  output {Q output, negative}
    }

    # Registers: address, register, field, bits, reset, meaning
    variable registers {
        0 ctrl        en          0   0  {Enables the regulator and starts the sequencer; a write of 0 stops the loop}
        0 ctrl        search_en   1   1  {Searches the bank again after a loss of lock}
        0 ctrl        mash_en     2   1  {Runs the modulator; when clear the divider holds nint}
        0 ctrl        dither_en   3   1  {Adds a pseudo-random LSB to the modulator's first accumulator}
        0 ctrl        manual_band 4   0  {Skips the search and uses the band register}
        1 nint        nint        4:0 15 {Integer part of the average divider ratio}
        2 frac_high   frac[19:16] 3:0 5  {Fraction, held until the low byte is written}
        3 frac_middle frac[15:8]  7:0 85 {Fraction, held until the low byte is written}
        4 frac_low    frac[7:0]   7:0 85 {Fraction; writing it takes the whole 20-bit word and starts a new search}
        5 icp         icp         2:0 1  {Pump current, 200 uA x (1 + code)}
        6 band        band        5:0 32 {Bank code used with manual_band; reads the search result}
        7 status      lock        0   -  {Loop locked}
        7 status      lol         1   -  {Lock was lost; cleared by a ctrl write or a status read}
        7 status      search_done 2   -  {The band search has ended}
        7 status      search_fail 3   -  {The search ended out of pull-in range}
        7 status      vlo         4   -  {vctrl below the pump's low window comparator}
        7 status      vhi         5   -  {vctrl above the pump's high window comparator}
    }

    # RTL address localparam of each register
    variable addressNames {
        ctrl ADDR_CTRL nint ADDR_NINT frac_high ADDR_FRAC_H frac_middle ADDR_FRAC_M
        frac_low ADDR_FRAC_L icp ADDR_ICP band ADDR_BAND status ADDR_STATUS
    }
}

# Configuration

# Reads a configuration and its includes into a list of {section data} pairs. It
# reads what signoff's files use here (strings, numbers, booleans, arrays, inline
# tables) and fails on any other line, so a format it can't read never passes.
proc datasheet::readToml {path root} {
    if {![file readable $path]} {
        error "datasheet: cannot read configuration $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set entries {}
    set section {}
    set data {}
    set pending ""
    set number 0
    foreach line $lines {
        incr number
        if {$pending ne ""} {
            append pending " " [string trim $line]
            if {[BracketDepth $pending] > 0} { continue }
            set line $pending
            set pending ""
        }
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} { continue }

        if {[regexp {^\[\[([A-Za-z0-9_.-]+)\]\]\s*(#.*)?$} $text -> name]} {
            if {$section ne ""} { lappend entries $section $data }
            set section $name
            set data {}
            continue
        }
        if {[regexp {^\[([A-Za-z0-9_.-]+)\]\s*(#.*)?$} $text -> name]} {
            if {$section ne ""} { lappend entries $section $data }
            set section "table:$name"
            set data {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $text -> key value]} {
            error "datasheet: $path:$number: cannot read the line '$text'"
        }
        if {[string index $value 0] eq "\[" && [BracketDepth $value] > 0} {
            set pending $text
            continue
        }
        set parsed [TomlValue $value]
        if {[lindex $parsed 0] eq "error"} {
            error "datasheet: $path:$number: cannot read the value of $key"
        }
        set parsed [lindex $parsed 1]

        if {$section eq "" && $key eq "include"} {
            lappend entries {*}[readToml [file join $root $parsed] $root]
            continue
        }
        dict set data $key $parsed
    }
    if {$pending ne ""} {
        error "datasheet: $path: an array is never closed"
    }
    if {$section ne ""} { lappend entries $section $data }
    return $entries
}

# Depth of brackets outside strings
proc datasheet::BracketDepth {text} {
    regsub -all {"(?:[^"\\]|\\.)*"} $text {""} bare
    regsub {#.*$} $bare {} bare
    expr {[regexp -all {\[} $bare] - [regexp -all {\]} $bare]}
}

# One value: {ok value} or {error}; an array of strings becomes a list
proc datasheet::TomlValue {text} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> body]} {
        return [list ok [subst -nocommands -novariables $body]]
    }
    if {[regexp {^([-+]?[0-9][0-9_]*(\.[0-9_]+)?([eE][-+]?[0-9]+)?)\s*(#.*)?$} $text -> number]} {
        return [list ok [string map {_ {}} $number]]
    }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> flag]} {
        return [list ok [expr {$flag eq "true"}]]
    }
    if {[regexp {^\[(.*)\]\s*(#[^"\]]*)?$} $text -> body]} {
        regsub -all {"(?:[^"\\]|\\.)*"} $body {} rest
        if {[regexp {^[\s,]*$} $rest]} {
            set items {}
            foreach {-> item} [regexp -all -inline {"((?:[^"\\]|\\.)*)"} $body] {
                lappend items [subst -nocommands -novariables $item]
            }
            return [list ok $items]
        }
        return [list ok $body]
    }
    if {[regexp {^\{(.*)\}\s*(#.*)?$} $text -> body]} {
        return [list ok $body]
    }
    return error
}

# Corners and specification rows of a configuration
proc datasheet::readConfig {path root} {
    set corners {}
    set rows {}
    foreach {section data} [readToml $path $root] {
        switch -- $section {
            corner {
                foreach key {name vdd} {
                    if {![dict exists $data $key]} {
                        error "datasheet: a corner of $path has no $key"
                    }
                }
                dict set corners [dict get $data name] $data
            }
            spec {
                foreach key {name figure} {
                    if {![dict exists $data $key]} {
                        error "datasheet: a spec row of $path has no $key"
                    }
                }
                if {![regexp {^[A-Za-z0-9_$]+\.[A-Za-z0-9_]+$} [dict get $data figure]]} {
                    error "datasheet: row [dict get $data name] has the figure '[dict get $data figure]', not BENCH.NAME"
                }
                lappend rows $data
            }
        }
    }
    if {![dict size $corners]} {
        error "datasheet: $path has no corner"
    }
    if {![llength $rows]} {
        error "datasheet: $path has no spec row"
    }
    dict create corners $corners rows $rows
}

# Label signoff gives a row in table.md
proc datasheet::label {row} {
    if {[dict exists $row about]} {
        return [dict get $row about]
    }
    dict get $row name
}

# Run files

# One CSV line, with quoted fields
proc datasheet::splitCsv {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            if {$field ne ""} { error "a quote inside a field" }
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} { error "an unclosed quote" }
    lappend fields $field
    return $fields
}

# values.csv: a list of {row corner qualifier value unit netlist}
proc datasheet::readValues {path corners} {
    if {![file readable $path]} {
        error "datasheet: cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not begin with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {splitCsv $line} fields] || [llength $fields] != 5} {
            error "datasheet: $path:$number: cannot read the line '$line'"
        }
        lassign $fields row where value unit netlist
        set corner [string trim [lindex [split $where ,] 0]]
        set qualifier [string trim [join [lrange [split $where ,] 1 end] ,]]
        if {![dict exists $corners $corner]} {
            error "datasheet: $path:$number: '$where' names no corner of the configuration"
        }
        if {![string is double -strict $value] || [string is alpha [string trim $value +-]]} {
            error "datasheet: $path:$number: '$value' is not a number"
        }
        if {$row eq ""} {
            error "datasheet: $path:$number: the line names no row"
        }
        lappend values [list $row $corner $qualifier $value $unit $netlist]
    }
    if {![llength $values]} {
        error "datasheet: $path holds no figure"
    }
    return $values
}

# table.md: a list of {label limit worst unit where least greatest status}
proc datasheet::readTable {path} {
    if {![file readable $path]} {
        error "datasheet: cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if {[lindex $lines 0] ne $header || ![regexp {^\|(---\|){8}$} [lindex $lines 1]]} {
        error "datasheet: $path does not begin with signoff's table header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![regexp {^\| (.*) \|$} $line -> inner]} {
            error "datasheet: $path:$number: cannot read the line '$line'"
        }
        set cells [lmap cell [split [string map [list " | " \x1f] " $inner "] \x1f] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "datasheet: $path:$number: [llength $cells] columns instead of 8"
        }
        lappend rows $cells
    }
    if {![llength $rows]} {
        error "datasheet: $path holds no row"
    }
    return $rows
}

# Pairs each table row with its configuration row, in order, and joins the figures.
# A table row that no configuration row explains, or a figure of a row the table
# lacks, fails.
proc datasheet::joinRows {config table values} {
    set configRows [dict get $config rows]
    set next 0
    set joined {}
    foreach cells $table {
        set text [lindex $cells 0]
        set found -1
        for {set i $next} {$i < [llength $configRows]} {incr i} {
            if {[label [lindex $configRows $i]] eq $text} {
                set found $i
                break
            }
        }
        if {$found < 0} {
            error "datasheet: the table row '$text' matches no spec row of the configuration (in order)"
        }
        set next [expr {$found + 1}]
        set row [lindex $configRows $found]
        dict set row limit [lindex $cells 1]
        dict set row worst [lindex $cells 2]
        dict set row status [lindex $cells 7]
        dict set row figures {}
        lappend joined [dict get $row name] $row
    }

    foreach value $values {
        lassign $value name corner qualifier number
        if {![dict exists $joined $name]} {
            error "datasheet: values.csv has a figure of row $name, which table.md lacks"
        }
        dict with joined $name {
            dict lappend figures $corner [list $number $qualifier]
        }
    }

    dict for {name row} $joined {
        set measured [expr {[dict size [dict get $row figures]] > 0}]
        if {$measured != ([dict get $row worst] ne "")} {
            error "datasheet: row $name has [expr {$measured ? {} : {no }}]figures in values.csv but table.md says otherwise"
        }
    }
    return $joined
}

# Source words and extracted cells of a figure: by figure first, then by bench
proc datasheet::source {figure} {
    variable sources
    set bench [lindex [split $figure .] 0]
    foreach {key words extracted} $sources {
        if {$key eq $figure} { return [list $words $extracted] }
    }
    foreach {key words extracted} $sources {
        if {$key eq $bench} { return [list $words $extracted] }
    }
    error "datasheet: the bench of $figure is not in the source table"
}

# Cells that a bench's cells.spice holds as extracted layout
proc datasheet::extractedCells {path} {
    if {![file readable $path]} {
        error "datasheet: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cells {}
    foreach {-> cell} [regexp -all -line -inline {^\*\s+(\S+), extracted by} $text] {
        lappend cells $cell
    }
    lsort -unique $cells
}

# Checks each row's source against the cells that its bench really simulated
proc datasheet::checkSources {rows runDir corners} {
    dict for {name row} $rows {
        set figure [dict get $row figure]
        lassign [source $figure] words extracted
        if {[dict exists $row cell] && [dict get $row cell] eq "bank" && "bank" ni $extracted} {
            error "datasheet: row $name holds the bank, but the source table gives its bench no extracted bank"
        }
        set bench [lindex [split $figure .] 0]
        foreach corner [dict keys $corners] {
            set folder [file join $runDir spec $bench $corner]
            if {![file isdirectory $folder]} { continue }
            set held [extractedCells [file join $folder cells.spice]]
            if {$held ne [lsort -unique $extracted]} {
                error "datasheet: the $bench bench at $corner simulated extracted cells {$held}, the source table says {$extracted}"
            }
        }
    }
}

# Figures that a bench printed at a corner, from the logs that signoff made
# (those with a .cmd beside them): a dict of name to list of values
proc datasheet::benchFigures {runDir bench corner} {
    set folder [file join $runDir spec $bench $corner]
    set figures {}
    foreach command [lsort [glob -nocomplain -directory $folder *.log.cmd]] {
        set log [file rootname $command]
        if {![file readable $log]} {
            error "datasheet: $log is missing beside its command"
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        foreach {-> name value} [regexp -all -line -inline {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $text] {
            if {[string is double -strict $value]} {
                dict lappend figures $name $value
            }
        }
    }
    return $figures
}

# One figure of a bench at a corner: a number, or "" when the bench did not run there.
# A bench that ran but did not print it, or printed it twice differently, fails.
proc datasheet::benchFigure {runDir bench corner name} {
    if {![file isdirectory [file join $runDir spec $bench $corner]]} {
        return ""
    }
    set figures [benchFigures $runDir $bench $corner]
    if {![dict exists $figures $name]} {
        return -code error "datasheet: the $bench bench at $corner printed no $name"
    }
    set values [lsort -unique -real [dict get $figures $name]]
    if {[llength $values] != 1} {
        error "datasheet: the $bench bench at $corner printed $name as [join $values {, }]"
    }
    lindex $values 0
}

# signoff/pending: a list of {key reason}
proc datasheet::readPending {path} {
    if {![file readable $path]} {
        error "datasheet: cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set items {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "datasheet: $path:$number: a pending row without its reason"
        }
        lappend items [list $key [string trim $reason]]
    }
    return $items
}

# report.json: verdict, version, name, checks not run, and how many of its hashed
# inputs match the files under root now
proc datasheet::readReport {path root} {
    set code {
import hashlib, json, os, sys
report = json.load(open(sys.argv[1]))
for key in ("verdict", "version", "name", "not_run", "inputs"):
    if key not in report:
        sys.exit("report.json has no " + key)
inputs = report["inputs"]
same = 0
for name, digest in inputs.items():
    path = os.path.join(sys.argv[2], name)
    if os.path.isfile(path) and hashlib.sha256(open(path, "rb").read()).hexdigest() == digest:
        same += 1
print("verdict", report["verdict"])
print("version", report["version"])
print("name", report["name"])
print("not_run", " ".join(report["not_run"]))
print("inputs", len(inputs), same)
}
    if {[catch {exec python3 -c $code $path $root 2>@1} output]} {
        error "datasheet: cannot read $path: $output"
    }
    set report {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) ?(.*)$} $line -> key value]} {
            dict set report $key $value
        }
    }
    return $report
}

# Width and height of a GDS's top cell in um, by KLayout in batch mode
proc datasheet::gdsSize {path} {
    if {![file readable $path]} {
        error "datasheet: cannot read $path"
    }
    set code {
import pya
layout = pya.Layout()
layout.read(gds)
tops = layout.top_cells()
if len(tops) != 1:
    raise SystemExit("%d top cells" % len(tops))
box = tops[0].dbbox()
print("%.3f %.3f" % (box.width(), box.height()))
}
    set channel [file tempfile script datasheet_size.py]
    puts $channel $code
    close $channel
    set failed [catch {exec klayout -b -r $script -rd gds=[file normalize $path] 2>@1} output]
    file delete $script
    if {$failed || ![regexp {(?:^|\n)([0-9.]+) ([0-9.]+)$} [string trim $output] -> width height]} {
        error "datasheet: cannot measure $path with KLayout: $output"
    }
    list $width $height
}

# Design facts against the design

# Verilog number: 5'b01110, 20'd349525, 8'h55 or 15
proc datasheet::verilogNumber {text} {
    set text [string map {_ {}} [string trim $text]]
    if {[regexp {^[0-9]+$} $text]} { return [scan $text %d] }
    if {![regexp {^[0-9]*'([bdhBDH])([0-9a-fA-F]+)$} $text -> base digits]} {
        error "datasheet: cannot read the Verilog number '$text'"
    }
    switch -- [string tolower $base] {
        b { return [expr "0b$digits"] }
        d { return [scan $digits %d] }
        h { return [expr "0x$digits"] }
    }
}

# Compares the register table with skilo_ctrl's addresses, bit indices, status word
# and reset parameters; returns the differences, one a line
proc datasheet::registerDifferences {rtlPath} {
    variable registers
    variable addressNames
    if {![file readable $rtlPath]} {
        error "datasheet: cannot read $rtlPath"
    }
    set channel [open $rtlPath]
    set rtl [read $channel]
    close $channel

    set constants {}
    foreach {-> name value} [regexp -all -inline {(?:localparam|parameter)\s+(?:logic\s*(?:\[[^\]]*\])?|int)\s*(\w+)\s*=\s*([0-9]*'?[bdhBDH]?[0-9a-fA-F_]+)\s*(?:[,;)]|\n)} $rtl] {
        dict set constants $name [verilogNumber $value]
    }
    if {![regexp {wire\s*\[7:0\]\s*status\s*=\s*\{([^\}]*)\}} $rtl -> concatenation]} {
        error "datasheet: $rtlPath has no 8-bit status word"
    }
    set statusBits {}
    set position 8
    foreach part [split $concatenation ,] {
        set part [string trim $part]
        if {[regexp {^([0-9]+)'[bdh][0-9a-fA-F_]+$} $part -> width]} {
            incr position -$width
            continue
        }
        incr position -1
        regsub {_sync\[[0-9]+\]$} $part {} part
        dict set statusBits $part $position
    }
    if {$position != 0} {
        error "datasheet: the status word of $rtlPath is not 8 bits wide"
    }

    set differences {}
    set need {CTRL_RESET NINT_RESET FRAC_RESET ICP_RESET BAND_RESET}
    foreach name [concat $need [dict values $addressNames]] {
        if {![dict exists $constants $name]} {
            lappend differences "$name is not in the RTL"
        }
    }
    if {[llength $differences]} {
        return [join $differences \n]
    }
    set frac [dict get $constants FRAC_RESET]
    set resets [dict create \
        nint [dict get $constants NINT_RESET] \
        frac_high [expr {($frac >> 16) & 0xf}] \
        frac_middle [expr {($frac >> 8) & 0xff}] \
        frac_low [expr {$frac & 0xff}] \
        icp [dict get $constants ICP_RESET] \
        band [dict get $constants BAND_RESET]]

    set named {}
    foreach {address register field bits reset meaning} $registers {
        set addressName [dict get $addressNames $register]
        lappend named $addressName
        if {[dict get $constants $addressName] != $address} {
            lappend differences "$register is at address $address here and [dict get $constants $addressName] in the RTL"
        }
        switch -- $register {
            ctrl {
                set index CTRL_[string toupper $field]
                if {![dict exists $constants $index]} {
                    lappend differences "ctrl.$field has no $index in the RTL"
                    continue
                }
                set bit [dict get $constants $index]
                if {$bit != $bits} {
                    lappend differences "ctrl.$field is bit $bits here and $bit in the RTL"
                }
                set rtlReset [expr {([dict get $constants CTRL_RESET] >> $bit) & 1}]
                if {$rtlReset != $reset} {
                    lappend differences "ctrl.$field resets to $reset here and $rtlReset in the RTL"
                }
            }
            status {
                if {![dict exists $statusBits $field]} {
                    lappend differences "status.$field is not in the RTL's status word"
                } elseif {[dict get $statusBits $field] != $bits} {
                    lappend differences "status.$field is bit $bits here and [dict get $statusBits $field] in the RTL"
                }
            }
            default {
                if {[dict get $resets $register] != $reset} {
                    lappend differences "$register resets to $reset here and [dict get $resets $register] in the RTL"
                }
            }
        }
    }
    dict for {register addressName} $addressNames {
        if {$addressName ni $named} {
            lappend differences "$register is missing here"
        }
    }
    foreach {name value} $constants {
        if {[string match ADDR_* $name] && $name ni [dict values $addressNames]} {
            lappend differences "the RTL's $name is not in the register table"
        }
    }
    set statusFields {}
    foreach {address register field bits reset meaning} $registers {
        if {$register eq "status"} { lappend statusFields $field }
    }
    dict for {field bit} $statusBits {
        if {$field ni $statusFields} {
            lappend differences "status.$field of the RTL is not in the register table"
        }
    }
    join $differences \n
}

# Compares the port table with the top schematic's pins; returns the differences
proc datasheet::portDifferences {schematicPath} {
    variable ports
    if {![file readable $schematicPath]} {
        error "datasheet: cannot read $schematicPath"
    }
    set channel [open $schematicPath]
    set text [read $channel]
    close $channel
    set pins {}
    foreach {-> kind name} [regexp -all -line -inline {^C \{(ipin|opin|iopin)\.sym\}.*\slab=([^\s\}]+)} $text] {
        dict set pins $name [dict get {ipin input opin output iopin inout} $kind]
    }
    if {![dict size $pins]} {
        error "datasheet: $schematicPath has no pin"
    }
    set differences {}
    foreach {name direction description} $ports {
        if {![dict exists $pins $name]} {
            lappend differences "$name is not a pin of the schematic"
        } elseif {[dict get $pins $name] ne $direction} {
            lappend differences "$name is an $direction here and an [dict get $pins $name] in the schematic"
        }
    }
    set names {}
    foreach {name direction description} $ports { lappend names $name }
    dict for {name direction} $pins {
        if {$name ni $names} {
            lappend differences "the schematic's pin $name is not in the port table"
        }
    }
    join $differences \n
}

# Page

# A figure as printed: five significant digits, no trailing zeros
proc datasheet::number {value} {
    if {$value == 0} { return 0 }
    set text [format %.5g $value]
    if {[string first e $text] < 0 && [string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# One corner's figures: a value, or the least to the greatest, with the qualifier
proc datasheet::figureCell {entries} {
    if {![llength $entries]} { return "" }
    set values [lsort -real [lmap entry $entries {lindex $entry 0}]]
    set qualifiers [lsort -unique [lmap entry $entries {lindex $entry 1}]]
    if {[llength $values] == 1} {
        set text [number [lindex $values 0]]
    } else {
        set text "[number [lindex $values 0]] to [number [lindex $values end]]"
    }
    set qualifiers [lsearch -all -inline -not -exact $qualifiers ""]
    if {[llength $qualifiers]} {
        append text " ([join $qualifiers {; }])"
    }
    return $text
}

# signoff's status of a row without the netlist it names, since Source gives that
proc datasheet::status {text pending} {
    regsub { on the (schematic|layout|extracted [a-z ]+)} $text {} text
    if {$pending} {
        append text ", pending"
    }
    return $text
}

# Keys of the pending rows that name a specification row
proc datasheet::pendingRows {pending} {
    set rows {}
    foreach item $pending {
        if {[regexp {^[^:]+:spec:(.+)$} [lindex $item 0] -> row]} {
            lappend rows $row
        }
    }
    return $rows
}

# The specification table and its row descriptions
proc datasheet::specTable {rows corners pending} {
    set pendingRows [pendingRows $pending]
    set lines {}
    lappend lines "| Row | Limit | [join [dict keys $corners] { | }] | Status | Source |"
    lappend lines "|---|---|[string repeat ---| [dict size $corners]]---|---|"
    dict for {name row} $rows {
        set title $name
        if {[dict exists $row unit] && [dict get $row unit] ne ""} {
            append title " ([dict get $row unit])"
        }
        set cells [list $title [dict get $row limit]]
        foreach corner [dict keys $corners] {
            set entries {}
            if {[dict exists $row figures $corner]} {
                set entries [dict get $row figures $corner]
            }
            lappend cells [figureCell $entries]
        }
        lappend cells [status [dict get $row status] [expr {$name in $pendingRows}]]
        lappend cells [lindex [source [dict get $row figure]] 0]
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines ""
    lappend lines "The rows are these:"
    lappend lines ""
    dict for {name row} $rows {
        lappend lines "- $name: [string trimright [label $row] .]."
    }
    join $lines \n
}

# Supply current by block, from what the run's benches printed
proc datasheet::currentTable {runDir corners} {
    variable currents
    set lines {}
    lappend lines "| Block | [join [dict keys $corners] { | }] | Bench and conditions |"
    lappend lines "|---|[string repeat ---| [dict size $corners]]---|"
    set missing {}
    foreach {block bench figure scale conditions} $currents {
        if {$bench eq ""} {
            lappend missing "$block: no bench measures its current alone"
            continue
        }
        set cells [list $block]
        set found 0
        foreach corner [dict keys $corners] {
            set value [benchFigure $runDir $bench $corner $figure]
            if {$value eq ""} {
                lappend cells ""
            } else {
                lappend cells [number [expr {$value * $scale}]]
                set found 1
            }
        }
        if {!$found} {
            lappend missing "$block: the $bench bench, which prints $figure, did not run"
            continue
        }
        set words "$bench bench, $figure"
        if {$conditions ne ""} { append words ", $conditions" }
        lappend cells $words
        lappend lines "| [join $cells { | }] |"
    }

    set cells [list "Total, from the 1.8 V rail in lock"]
    set found 0
    foreach corner [dict keys $corners] {
        set power [benchFigure $runDir loop $corner power_mw]
        if {$power eq ""} {
            lappend cells ""
        } else {
            set vdd [dict get $corners $corner vdd]
            lappend cells "[number [expr {$power / $vdd}]] ([number $power] mW)"
            set found 1
        }
    }
    if {$found} {
        lappend cells "loop bench, power_mw over vdd, transistors"
        lappend lines "| [join $cells { | }] |"
    } else {
        lappend missing "Total: the loop bench, which prints power_mw, did not run"
    }
    list [join $lines \n] $missing
}

# The bank's size: from the layout that the run extracted, else from the project's
proc datasheet::bankArea {runDir root} {
    set extracted [file join $runDir cells bank flat.gds]
    if {[file exists $extracted]} {
        lassign [gdsSize $extracted] width height
        return [list $width $height "bounding box of the layout that this run extracted ([file join cells bank flat.gds] in the run folder)"]
    }
    set drawn [file join $root build gds bank.gds]
    if {[file exists $drawn]} {
        lassign [gdsSize $drawn] width height
        return [list $width $height "bounding box of build/gds/bank.gds, because this run extracted no bank"]
    }
    error "datasheet: neither the run nor build/gds holds the bank's layout"
}

# The routed logic's area from the flow bench, or "" where the flow has not run
proc datasheet::flowArea {runDir} {
    set folders [glob -nocomplain -types d -directory [file join $runDir spec flow] *]
    if {![llength $folders]} {
        return ""
    }
    set corner [file tail [lindex [lsort $folders] 0]]
    list [benchFigure $runDir flow $corner area_um2] $corner
}

# The git work tree that holds a run folder (a CI clone, say), or "" outside one
proc datasheet::runTree {runDir} {
    if {[catch {exec git -C $runDir rev-parse --show-toplevel 2>/dev/null} tree]} {
        return ""
    }
    return [file normalize $tree]
}

# UTC time of a file
proc datasheet::fileTime {path} {
    clock format [file mtime $path] -gmt 1 -format "%Y-%m-%d %H:%M UTC"
}

# The whole page
proc datasheet::generate {runDir root configPath partial {runName ""} {plotLink plots}} {
    variable ports
    variable registers
    variable plots
    if {$runName eq ""} { set runName $runDir }

    # design facts against the design
    set differences [registerDifferences [file join $root rtl skilo_ctrl.sv]]
    if {$differences ne ""} {
        error "datasheet: the register table differs from rtl/skilo_ctrl.sv:\n$differences"
    }
    set differences [portDifferences [file join $root xschem skilo.sch]]
    if {$differences ne ""} {
        error "datasheet: the port table differs from xschem/skilo.sch:\n$differences"
    }

    # run files
    if {![file isdirectory $runDir]} {
        error "datasheet: there is no run folder $runDir"
    }
    set config [readConfig $configPath $root]
    set corners [dict get $config corners]
    set table [readTable [file join $runDir spec table.md]]
    set values [readValues [file join $runDir spec values.csv] $corners]
    set rows [joinRows $config $table $values]
    checkSources $rows $runDir $corners
    set pending [readPending [file join $root signoff pending]]

    # whole or partial
    set reportPath [file join $runDir report.json]
    set gaps {}
    if {[file exists $reportPath]} {
        set tree [runTree $runDir]
        set report [readReport $reportPath [expr {$tree eq "" ? $root : $tree}]]
        if {"spec" in [dict get $report not_run]} {
            lappend gaps "report.json says the spec check was not run"
        }
    } else {
        set report {}
        lappend gaps "the folder holds no report.json"
    }
    set absent {}
    foreach row [dict get $config rows] {
        if {![dict exists $rows [dict get $row name]]} {
            lappend absent [dict get $row name]
        }
    }
    if {[llength $absent]} {
        lappend gaps "its table lacks the rows [join $absent {, }]"
    }
    if {[llength $gaps] && !$partial} {
        error "datasheet: $runDir is not a whole sign-off run: [join $gaps {; }]"
    }

    set page {}

    # heading and provenance
    lappend page "# skilo datasheet" ""
    set made "This page is generated by `make datasheet` from scripts/datasheet.tcl and should not be edited by hand."
    append made " It was made at [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}] from the run folder $runName"
    if {[dict size $report]} {
        append made " (signoff [dict get $report version], verdict [dict get $report verdict])."
    } else {
        append made "."
    }
    set marker [file join $runDir .signoff]
    set ended [expr {[dict size $report] ? $reportPath : [file join $runDir spec values.csv]}]
    if {[file exists $marker]} {
        append made " The run began at [fileTime $marker] (its .signoff marker) and ended at [fileTime $ended] ([file tail $ended])."
    } else {
        append made " The run ended at [fileTime $ended] ([file tail $ended])."
    }
    append made " signoff records no commit in its run folder."
    set tree [runTree $runDir]
    set head ""
    if {$tree eq ""} {
        set treeWords "the project's files"
    } else {
        catch {set head [exec git -C $tree rev-parse --short HEAD 2>/dev/null]}
        set treeWords [expr {$tree eq $root ? "the project's work tree" : "the work tree $tree"}]
        if {$head ne ""} {
            append treeWords " (at commit $head)"
        }
    }
    if {[dict size $report]} {
        lassign [dict get $report inputs] total same
        set differ [expr {$total - $same}]
        if {$differ == 0} {
            append made " The $total input files that report.json hashes all match $treeWords as this page was made."
        } else {
            append made " Of the $total input files that report.json hashes, $differ [expr {$differ == 1 ? {differs} : {differ}}] from $treeWords as this page was made."
        }
    } elseif {$head ne ""} {
        append made " The folder lies in $treeWords as this page was made, which need not be the commit that the run was made from."
    }
    lappend page $made ""
    if {[llength $gaps]} {
        lappend page "**This is not a whole sign-off run:** [join $gaps {; }]. Its figures cover only the rows below." ""
    }

    # the design
    lappend page "## Overview" ""
    lappend page [join {
        "skilo is a fractional-N local oscillator for the L-band front end of a DAB receiver, built on SKY130."
        "It gives I and Q at 1452 to 1492 MHz, locked to a 96 MHz reference, from a 1.8 V supply (±5 %) over -40 to 85 °C."
        "An NP-core LC oscillator without a tail source runs at 2904 to 2984 MHz from an on-chip 1.5 V regulator, which keeps the oscillator and the first divider off the rail that the receiver's logic shares."
        "A CML divide-by-two gives I and Q, and CML buffers drive a 200 fF mixer load on each port."
        "The loop closes through a TSPC multi-modulus divider (ratios 12 to 19), a tri-state phase detector, a cascode charge pump (200 uA to 1.6 mA) and a third-order passive filter."
        "A third-order MASH modulator with 20-bit accumulators sets the ratio every reference cycle, so the step at the oscillator is 183 Hz."
    } " "] ""
    lappend page [join {
        "The oscillator gain is held flat with Kvco compensation."
        "The 6-bit MIM capacitor bank has its three MSBs thermometer-decoded into seven segments, and each segment also switches an extra nfet_01v8 varactor, so the gain at the locked frequency changes little across codes and corners."
        "The controller, skilo_ctrl, holds the register port, the start-up sequencer, a binary band search that counts divider edges over 1024 reference cycles a step, lock and loss-of-lock detection and the modulator."
    } " "] ""

    lappend page "## Block diagram" ""
    lappend page "```"
    lappend page { vref --> ldo -- vreg 1.5 V -------------------+---------------------+}
    lappend page {                                               |                     |}
    lappend page {                                               v                     v}
    lappend page { ref ---> pfd --> pump --> filt --> vctrl --> vco + bank + coil --> div2 --> buf --> lo_ip lo_in lo_qp lo_qn}
    lappend page {           ^                                         ^               |}
    lappend page {           | fdiv                                    | t[6:0] b[2:0] | I}
    lappend page {           +------------ mmd <-- c2c <---------------)---------------+}
    lappend page {                         ^ m[3:0] a[1:0]             |}
    lappend page { sclk sen sdi rst_n --> skilo_ctrl ------------------+--> sdo, lock}
    lappend page "```" ""

    lappend page "## Ports" ""
    lappend page "| Port | Direction | Function |" "|---|---|---|"
    foreach {name direction description} $ports {
        lappend page "| $name | $direction | $description |"
    }
    lappend page ""

    lappend page "## Registers" ""
    lappend page [join {
        "A frame is 16 bits, MSB first, sampled on rising edges of sclk while sen is high: a read flag, 7 address bits and 8 data bits."
        "The port is sampled on ref, so sclk must stay below about 20 MHz."
        "Bits not listed read as 0."
    } " "] ""
    lappend page "| Address | Register | Field | Bits | Reset | Function |" "|---|---|---|---|---|---|"
    foreach {address register field bits reset meaning} $registers {
        set resetText [expr {$reset eq "-" ? "read only" : $reset}]
        lappend page "| $address | $register | $field | $bits | $resetText | $meaning |"
    }
    lappend page ""

    # the run
    lappend page "## Specification and results" ""
    lappend page [join {
        "Every row of the specification is judged at each corner below."
        "Where a row holds at the typical corner alone, the other corners are blank, and a row that was not measured has no figures."
        "Status is the sign-off verdict on the row, and Source gives the netlist or model that each figure comes from."
        "Random jitter and phase noise are estimates from simulated sensitivities and device noise."
    } " "] ""
    lappend page "| Corner | Process | vdd (V) | Temperature (°C) |" "|---|---|---|---|"
    dict for {name corner} $corners {
        set process [expr {[dict exists $corner process] ? [dict get $corner process] : ""}]
        set temperature [expr {[dict exists $corner temp] ? [dict get $corner temp] : ""}]
        lappend page "| $name | $process | [dict get $corner vdd] | $temperature |"
    }
    lappend page ""
    lappend page [specTable $rows $corners $pending] ""

    lappend page "## Area" ""
    lassign [bankArea $runDir $root] width height how
    set flow [flowArea $runDir]
    lappend page "| Part | Size | Area (um²) | From |" "|---|---|---|---|"
    lappend page "| Capacitor and varactor bank (drawn) | [number $width] by [number $height] um | [number [expr {$width * $height}]] | $how |"
    if {$flow eq ""} {
        lappend page "| skilo_ctrl (routed) | not yet routed | not yet routed | this run holds no flow bench |"
    } else {
        lappend page "| skilo_ctrl (routed) | | [number [lindex $flow 0]] | flow bench, area_um2 |"
    }
    lappend page ""
    lappend page "The other blocks are not drawn yet, so their area is not given." ""

    lappend page "## Supply current" ""
    lassign [currentTable $runDir $corners] currentLines missing
    if {[llength [split $currentLines \n]] > 2} {
        lappend page "Currents are in mA from the 1.8 V rail, each from a transistor bench of this run at the corner named in its column." ""
        lappend page $currentLines ""
    } else {
        lappend page "No bench of this run printed a supply current." ""
    }
    if {[llength $missing]} {
        lappend page "These have no figure in this run:" ""
        foreach item $missing { lappend page "- $item" }
        lappend page ""
    }

    lappend page "## Plots" ""
    lappend page "The plots are the project's in doc/plots; `make datasheet` does not redraw them, and the README gives the run that each was drawn from." ""
    set absentPlots {}
    foreach {file caption} $plots {
        if {[file exists [file join $root doc plots $file]]} {
            lappend page "$caption." "" "!\[$caption\]($plotLink/$file)" ""
        } else {
            lappend absentPlots "$file: $caption"
        }
    }
    if {[llength $absentPlots]} {
        lappend page "These plots are missing:" ""
        foreach item $absentPlots { lappend page "- $item" }
        lappend page ""
    }

    lappend page "## Open items" ""
    if {[llength $pending]} {
        lappend page "signoff/pending lists what is not met or not built yet, and no release is cut while it holds a row. These are its rows as this page was made." ""
        lappend page "| Item | Reason |" "|---|---|"
        foreach item $pending {
            lappend page "| [lindex $item 0] | [lindex $item 1] |"
        }
    } else {
        lappend page "signoff/pending holds no row."
    }
    return "[join $page \n]\n"
}
