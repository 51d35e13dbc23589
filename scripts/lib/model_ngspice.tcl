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
    file mkdir $workDir
    set channel [open [file join $workDir .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    close $channel
    set channel [open [file join $workDir $name.sp] w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $workDir
    set code [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set channel [open [file join $workDir $name.log]]
    set log [read $channel]
    close $channel
    if {$code || [regexp -line {^(Error|ERROR)|simulation\(s\) aborted|[Tt]imestep too small|singular matrix} $log]} {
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
