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

# start deck text as NAME.sp in workDir, one thread, in the background; returns a handle for model::finish.
# init holds further lines for the run's .spiceinit, which the runs of one folder share. The file is
# written whole under another name and then renamed, because a run started just before may be reading
# it: a run that read it half written ran without these settings.
proc model::launch {workDir name text {init {}} {niceness 0}} {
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
    set script {cd "$1" && nice -n "$3" ngspice -b "$2.sp" > "$2.log" 2>&1; echo $? > "$2.rc"}
    set pid [exec sh -c $script sh [file normalize $workDir] $name $niceness &]
    return [dict create workDir $workDir name $name pid $pid]
}

# wait for a run of model::launch; returns its log and fails on an ngspice error
proc model::finish {handle} {
    dict with handle {}
    set done [file join $workDir $name.rc]
    while {![file exists $done] || [file size $done] == 0} {
        after 500
    }
    set channel [open $done]
    set code [string trim [read $channel]]
    close $channel

    # The shell exits just after writing its code. Tcl reaps a background child on its next
    # exec, and only a reaped child's CPU time counts in model::cpuSeconds.
    model::reap $pid
    set channel [open [file join $workDir $name.log]]
    set log [read $channel]
    close $channel
    if {$code ne "0" || [regexp -line {^(Error|ERROR)|simulation\(s\) aborted|[Tt]imestep too small|singular matrix} $log]} {
        error "model: ngspice failed on $name, see [file join $workDir $name.log]"
    }
    return $log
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

# build the logic's d_cosim library for the preset registers in workDir; returns the path
proc model::cosim {workDir band nint frac icp} {
    variable root
    set folder [file join [file normalize $workDir] cosim]
    set script [file join $root scripts build_cosim.sh]
    if {[catch {exec bash $script $folder BAND_RESET=$band NINT_RESET=$nint FRAC_RESET=$frac ICP_RESET=$icp 2>@1} message]} {
        error "model: the logic library did not build: $message"
    }
    return [file join $folder skilo_ctrl_cosim.so]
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
