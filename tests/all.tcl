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

# Each file runs in its own tclsh with its own temporary folder, as many at once as the machine has
# cores; the logs are then read in the files' order.
set files {}
foreach testFile [lsort [glob -directory $here *.test]] {
    foreach pattern [configure -file] {
        if {[string match $pattern [file tail $testFile]]} {
            lappend files $testFile
            break
        }
    }
}
set width [expr {[catch {exec nproc} cores] ? 1 : max(1, $cores)}]
set script {"$1" "$2" -tmpdir "$3" > "$4" 2>&1; echo $? > "$4.rc"}
set started {}
foreach testFile $files {
    while {[llength $started] >= $width} {
        after 100
        set started [lmap log $started {expr {[file exists $log.rc] && [file size $log.rc] > 0 ? [continue] : $log}}]
    }
    set name [file rootname [file tail $testFile]]
    set folder [file join [configure -tmpdir] $name]
    file mkdir $folder
    set log [file join [configure -tmpdir] $name.log]
    file delete $log.rc
    exec sh -c $script sh [info nameofexecutable] $testFile $folder $log &
    lappend started $log
}

set failures 0
set passes 0
set listed 0
set total 0
foreach testFile $files {
    set log [file join [configure -tmpdir] [file rootname [file tail $testFile]].log]
    while {![file exists $log.rc] || [file size $log.rc] == 0} {
        after 100
    }
    set channel [open $log.rc]
    set status [string trim [read $channel]]
    close $channel
    set code [expr {$status ne "0"}]
    set message "exit $status"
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
