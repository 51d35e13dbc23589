# Runs every tests/*.test; a test listed in tests/known_misses stays in and is reported, not failed
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join $here .. build tests] {*}$argv
file mkdir [configure -tmpdir]

# known misses: "file testname reason" per line
set misses {}
set missFile [file join $here known_misses]
if {[file exists $missFile]} {
    set channel [open $missFile]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\S+)\s+(\S+)\s+(.+)$} $line -> file name reason]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

set failures 0
set passes 0
set listed 0
set total 0
foreach testFile [lsort [glob -directory $here *.test]] {
    set wanted 0
    foreach pattern [configure -file] {
        if {[string match $pattern [file tail $testFile]]} { set wanted 1 }
    }
    if {!$wanted} { continue }
    set log [file join [configure -tmpdir] [file rootname [file tail $testFile]].log]
    set code [catch {exec [info nameofexecutable] $testFile >& $log} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    puts -nonewline $text
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> t p s f]} {
        puts "[file tail $testFile]: no tcltest summary, counted as a failure"
        incr failures
        continue
    }
    incr total $t
    incr passes $p
    set named 0
    foreach {-> name} [regexp -all -line -inline {^==== (\S+) FAILED$} $text] {
        incr named
        if {[dict exists $misses $name]} {
            puts "known miss: $name ([dict get $misses $name])"
            incr listed
        } else {
            incr failures
        }
    }
    if {$named != $f} {
        puts "[file tail $testFile]: $f failed but $named were named, counted as failures"
        incr failures [expr {abs($f - $named)}]
    }
    if {$code && $f == 0} {
        puts "[file tail $testFile]: exited with an error: $message"
        incr failures
    }
    if {$s > 0} {
        puts "[file tail $testFile]: $s skipped, counted as failures"
        incr failures $s
    }
}
puts "[expr {$passes}] passed, [expr {$failures + $listed}] failed"
if {$listed} { puts "of the failures, $listed are listed known misses" }
exit [expr {$failures > 0}]
