# Running ngspice, OpenVAF and the logic build for the model

# fill @NAME@ fields of a template file from a dict NAME -> text; every field must be filled
proc model::fill {template fields} {
    variable root
    set channel [open [file join $root model $template]]
    set text [read $channel]
    close $channel
    set map {}
    dict for {name value} $fields {
        lappend map @$name@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text missing]} {
        error "model: $template still holds $missing"
    }
    return $text
}

# run deck text as NAME.sp in workDir, one thread; returns the log and fails on an ngspice error
proc model::ngspice {workDir name text} {
    return [model::finish [model::launch $workDir $name $text]]
}

# Runs of model::launch at once: places is the most (0 for no limit), running the exit-code files
# of those started, each written when its run ends
namespace eval model {
    variable places 0
    variable running {}
}

# start deck text as NAME.sp in workDir, one thread, in the background; returns a handle for
# model::finish. init holds further lines for the run's .spiceinit, which the runs of one folder
# share. The file is written whole under another name and then renamed, because a run started just
# before may be reading it: a run that read it half written ran without these settings.
proc model::launch {workDir name text {init {}}} {
    variable running
    model::waitForPlace
    file mkdir $workDir
    set spiceinit [file join $workDir .spiceinit]
    set partial [file join $workDir .spiceinit.$name]
    set channel [open $partial w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    foreach line $init {
        puts $channel $line
    }
    close $channel
    file rename -force $partial $spiceinit
    set channel [open [file join $workDir $name.sp] w]
    puts -nonewline $channel $text
    close $channel
    file delete [file join $workDir $name.rc]
    set script {cd "$1" && ngspice -b "$2.sp" > "$2.log" 2>&1; echo $? > "$2.rc"}
    set pid [exec sh -c $script sh [file normalize $workDir] $name &]
    lappend running [file join [file normalize $workDir] $name.rc]
    return [dict create workDir $workDir name $name pid $pid]
}

# wait until fewer than places runs of model::launch are still running
proc model::waitForPlace {} {
    variable places
    variable running
    while {1} {
        set running [lmap done $running {expr {[file exists $done] && [file size $done] > 0 ? [continue] : $done}}]
        if {$places <= 0 || [llength $running] < $places} {
            return
        }
        after 200
    }
}

# wait for a run of model::launch; returns its log and fails on an ngspice error
proc model::finish {handle} {
    dict with handle {}
    set code [model::exitCode [file join $workDir $name.rc] $pid 500]
    set channel [open [file join $workDir $name.log]]
    set log [read $channel]
    close $channel
    # The message names the exit code (137 is a kill, as by the memory killer) and the log's first
    # error line, because a sign-off report shows the message and not the run's folder.
    set pattern {^(?:(?:Error|ERROR).*|.*(?:simulation\(s\) aborted|[Tt]imestep too small|singular matrix).*)$}
    if {$code ne "0" || [regexp -line $pattern $log]} {
        set line [expr {[regexp -line $pattern $log first] ? [string range [string trim $first] 0 199] : "no error line"}]
        error "model: ngspice failed on $name (exit $code; $line), see [file join $workDir $name.log]"
    }
    return $log
}

# wait for a run of model::launch that wrote NAME.txt; returns {usage analog}, its log's points and
# cpu_s and its columns, and fails when the log lacks either figure (what names the run)
proc model::finishWave {run what} {
    set usage [model::runFigures [model::finish $run]]
    foreach key {points cpu_s} {
        if {![dict exists $usage $key]} {
            error "model: ${what}'s log gives no $key"
        }
    }
    return [list $usage [wave::read [file join [dict get $run workDir] [dict get $run name].txt]]]
}

# values of the sign-off tool's settings names for bench, in order; fails on one that is unset or empty
proc model::signoffSettings {bench names} {
    set values {}
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$bench: $name is not set; run this through signoff"
        }
        lappend values $::env($name)
    }
    return $values
}

# figures of a run's log: dict points cpu_s
proc model::runFigures {log} {
    set figures {}
    if {[regexp -line {^points = (\S+)} $log -> points]} {
        dict set figures points [expr {int($points)}]
    }
    if {[regexp -line {Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        dict set figures cpu_s $seconds
    }
    return $figures
}

# write the figures of a run into its log as name = value lines
proc model::appendFigures {workDir name figures} {
    set channel [open [file join $workDir $name.log] a]
    dict for {key value} $figures {
        puts $channel "$key = $value"
    }
    close $channel
}

# compile lo.va into workDir; returns the path
proc model::compile {workDir} {
    variable root
    file mkdir $workDir
    set osdi [file join [file normalize $workDir] lo.osdi]
    if {[catch {exec openvaf [file join $root model lo.va] -o $osdi 2>@1} message]} {
        error "model: openvaf failed: $message"
    }
    return $osdi
}

# start a build of the logic's d_cosim library for the registers in folder, which gets its build.log and
# build.rc; returns the shell's pid
proc model::cosimStart {folder band nint frac icp} {
    variable root
    file mkdir $folder
    file delete [file join $folder build.rc]
    set script {bash "$1" "$2" "BAND_RESET=$3" "NINT_RESET=$4" "FRAC_RESET=$5" "ICP_RESET=$6" > "$2/build.log" 2>&1; echo $? > "$2/build.rc"}
    return [exec sh -c $script sh [file join $root scripts build_cosim.sh] $folder $band $nint $frac $icp &]
}

# wait for a build of model::cosimStart in folder; returns the library's path
proc model::cosimWait {folder pid} {
    if {[model::exitCode [file join $folder build.rc] $pid] ne "0"} {
        set channel [open [file join $folder build.log]]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        error "model: the logic library did not build: [join [lrange $lines end-4 end] \n]\nsee [file join $folder build.log]"
    }
    return [file join $folder skilo_ctrl_cosim.so]
}

# build the logic's d_cosim library for the preset registers in workDir; returns the path
proc model::cosim {workDir band nint frac icp} {
    set folder [file join [file normalize $workDir] cosim]
    return [model::cosimWait $folder [model::cosimStart $folder $band $nint $frac $icp]]
}

# Logic libraries built ahead: the fit names the candidate preset codes once the bank's ends have run,
# and each candidate's library builds beside the fit's sweeps, so that the settling run, which needs the
# library of the code the sweeps choose, waits for no build (the build took 66 s under a sign-off run's
# load, run ci20b). ahead holds the registers (dict nint frac icp) and the folder, or nothing.
namespace eval model {
    variable ahead {}
    variable builds {}
}

# ask for libraries to be built ahead in folder for the registers nint, frac and icp
proc model::buildAhead {folder nint frac icp} {
    variable ahead
    variable builds
    set ahead [dict create folder [file normalize $folder] nint $nint frac $frac icp $icp]
    set builds {}
}

# start the build ahead of each band code in codes that has none yet; does nothing without buildAhead
proc model::cosimStartAhead {codes} {
    variable ahead
    variable builds
    if {![dict size $ahead]} {
        return
    }
    dict with ahead {}
    foreach band $codes {
        if {$band < 0 || $band > 63 || [dict exists $builds $band]} {
            continue
        }
        set out [file join $folder band$band]
        dict set builds $band [dict create folder $out pid [model::cosimStart $out $band $nint $frac $icp]]
    }
}

# the library for band code band and the registers nint, frac and icp: the build ahead of that code when
# one was started for the same registers, else a build now. Every build ahead is waited for.
proc model::cosimFor {workDir band nint frac icp} {
    variable ahead
    variable builds
    set found {}
    set failure {}
    dict for {code build} $builds {
        set wanted [expr {$code == $band && [dict get $ahead nint] == $nint && [dict get $ahead frac] == $frac
                          && [dict get $ahead icp] == $icp}]
        if {[catch {model::cosimWait [dict get $build folder] [dict get $build pid]} library]} {
            if {$wanted} {
                set failure $library
            }
        } elseif {$wanted} {
            set found $library
        }
    }
    set builds {}
    if {$failure ne ""} {
        error $failure
    }
    if {$found ne ""} {
        return $found
    }
    return [model::cosim $workDir $band $nint $frac $icp]
}

# wait for a background run's exit code in the file done, then reap the shell pid; returns the code.
# The shell exits just after writing its code. Tcl reaps a background child on its next exec, and only
# a reaped child's CPU time counts in model::cpuSeconds.
proc model::exitCode {done pid {poll 200}} {
    while {![file exists $done] || [file size $done] == 0} {
        after $poll
    }
    model::reap $pid
    set channel [open $done]
    set code [string trim [read $channel]]
    close $channel
    return $code
}

# wait until a background child has exited, then let Tcl reap it
proc model::reap {pid} {
    while {![catch {open /proc/$pid/stat} channel]} {
        set stat [read $channel]
        close $channel
        if {[lindex [string range $stat [expr {[string last ")" $stat] + 2}] end] 0] eq "Z"} {
            break
        }
        after 50
    }
    catch {exec true}
}

# CPU seconds of this process and of every child it has waited for, from /proc/self/stat
proc model::cpuSeconds {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    set ticks [exec getconf CLK_TCK]
    set total 0
    foreach index {11 12 13 14} {
        incr total [lindex $fields $index]
    }
    return [expr {double($total) / $ticks}]
}
