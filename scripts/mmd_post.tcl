# Divider periods of the mmd bench against the ratio words that were asked
source [file join [file dirname [info script]] lib wave.tcl]
source [file join [file dirname [info script]] lib divider.tcl]

# Each ratio must be judged over at least this many periods, and once at the search top
set wanted 3
set wantedTop 1
set ratios {12 13 14 15 16 17 18 19}

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "mmd_post: SIGNOFF_DIR and SIGNOFF_VDD must be set"
    exit 1
}
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]

if {[catch {
    set data [wave::read [file join $env(SIGNOFF_DIR) mmd.txt]]
    foreach name {time v(ck) v(fdiv) v(rstb) v(m3) v(m2) v(m1) v(m0) v(a1) v(a0)} {
        if {![dict exists $data $name]} {
            error "mmd.txt has no column $name"
        }
    }
    set times [dict get $data time]
    set ckRises [wave::crossings $times [dict get $data v(ck)] $threshold rise]
    set fdivRises [wave::crossings $times [dict get $data v(fdiv)] $threshold rise]
    set fdivFalls [wave::crossings $times [dict get $data v(fdiv)] $threshold fall]
    set release [lindex [wave::crossings $times [dict get $data v(rstb)] $threshold rise] 0]
    if {$release eq ""} {
        error "rstb never rises"
    }
} message]} {
    puts stderr "mmd_post: $message"
    exit 1
}

# The word seen just before fdiv edge k was loaded at that edge and sets period k
set asked [divider::asked $data [lrange $fdivRises 0 end-1] $threshold]

# Wrong periods, then ratios judged too few times
if {[llength $asked] > 0} {
    set errors [divider::errors $ckRises $fdivRises $asked]
} else {
    set errors 0
}
incr errors [divider::shortfall $asked $ratios $wanted]
puts "ratio_errors = $errors"
puts "periods = [llength $asked]"

# ck edges from reset release to the first fdiv edge, that edge's own included
if {[llength $fdivRises] == 0} {
    puts stderr "mmd_post: fdiv never rises"
    exit 1
}
set first [lindex $fdivRises 0]
set count 0
foreach edge $ckRises {
    if {$edge > $release && $edge <= $first} {
        incr count
    }
}
puts "reset_to_fdiv_ck = $count"

# Delay from the reset's release to the first fdiv rise after it
set firstAfter {}
foreach edge $fdivRises {
    if {$edge > $release} {
        set firstAfter $edge
        break
    }
}
if {$firstAfter eq ""} {
    puts stderr "mmd_post: fdiv never rises after rstb"
    exit 1
}
puts "first_edge_ns = [format %.3f [expr {($firstAfter - $release) * 1e9}]]"

# Narrowest fdiv pulse in ck periods
if {[llength $ckRises] < 2} {
    puts stderr "mmd_post: fewer than two ck edges"
    exit 1
}
set clockPeriod [expr {([lindex $ckRises end] - [lindex $ckRises 0]) / ([llength $ckRises] - 1)}]
set narrowest {}
foreach rise $fdivRises {
    foreach fall $fdivFalls {
        if {$fall > $rise} {
            set width [expr {($fall - $rise) / $clockPeriod}]
            if {$narrowest eq "" || $width < $narrowest} {
                set narrowest $width
            }
            break
        }
    }
}
if {$narrowest eq ""} {
    puts stderr "mmd_post: fdiv never falls after a rise"
    exit 1
}
puts "fdiv_high_min_ck = [format %.2f $narrowest]"

# Counter load point: the counters take m and a on the pre rise that raises the
# next fdiv, the last pre rise before it. load_ns counts from an fdiv rise to
# the next load, load_lead_ns from that load to the fdiv rise it makes.
if {[catch {
    if {![dict exists $data v(xmmd.pre)]} {
        error "mmd.txt has no column v(xmmd.pre)"
    }
    set preRises [wave::crossings $times [dict get $data v(xmmd.pre)] $threshold rise]
} message]} {
    puts stderr "mmd_post: $message"
    exit 1
}
set loadLeast {}
set leadMost {}
foreach previous [lrange $fdivRises 0 end-1] next [lrange $fdivRises 1 end] {
    if {$previous <= $release} {
        continue
    }
    set load {}
    foreach edge $preRises {
        if {$edge > $previous && $edge < $next} {
            set load $edge
        }
    }
    if {$load eq "" || $next - $load >= 2 * $clockPeriod} {
        puts stderr "mmd_post: no pre rise within two ck periods before the fdiv rise at [format %.3f [expr {$next * 1e9}]] ns"
        exit 1
    }
    set loadTime [expr {$load - $previous}]
    set lead [expr {$next - $load}]
    if {$loadLeast eq "" || $loadTime < $loadLeast} {
        set loadLeast $loadTime
        set loadPeriod [expr {$next - $previous}]
    }
    if {$leadMost eq "" || $lead > $leadMost} {
        set leadMost $lead
    }
}
if {$loadLeast eq ""} {
    puts stderr "mmd_post: no whole fdiv period after rstb"
    exit 1
}
puts "load_ns = [format %.3f [expr {$loadLeast * 1e9}]]"
puts "load_period_ns = [format %.3f [expr {$loadPeriod * 1e9}]]"
puts "load_lead_ns = [format %.3f [expr {$leadMost * 1e9}]]"

# Search top: each ratio once from the reset's release, at the band search's highest
# frequency. A divide-by-two that gives no clock there leaves every asked period wrong.
set columns {time v(ck) v(fdiv) v(rstb) v(m3) v(m2) v(m1) v(m0) v(a1) v(a0)}
if {[catch {
    set top [wave::read [file join $env(SIGNOFF_DIR) mmd_top.txt]]
    foreach name $columns {
        if {![dict exists $top $name]} {
            error "mmd_top.txt has no column $name"
        }
    }
    set topTimes [dict get $top time]
    set topRelease [lindex [wave::crossings $topTimes [dict get $top v(rstb)] $threshold rise] 0]
    if {$topRelease eq ""} {
        error "rstb never rises in mmd_top.txt"
    }
    set topCkAll [wave::crossings $topTimes [dict get $top v(ck)] $threshold rise]
    set topCk {}
    foreach edge $topCkAll {
        if {$edge > $topRelease} {
            lappend topCk $edge
        }
    }
    set topFdiv {}
    foreach edge [wave::crossings $topTimes [dict get $top v(fdiv)] $threshold rise] {
        if {$edge > $topRelease} {
            lappend topFdiv $edge
        }
    }
    set topAsked [divider::asked $top [lrange $topFdiv 0 end-1] $threshold]
    if {[llength $topAsked] == 0} {
        set topErrors 0
    } elseif {[llength $topCkAll] < 2} {
        set topErrors [llength $topAsked]
    } else {
        set topErrors [divider::errors $topCkAll $topFdiv $topAsked]
    }
    incr topErrors [divider::shortfall $topAsked $ratios $wantedTop]
} message]} {
    puts stderr "mmd_post: $message"
    exit 1
}
if {[llength $topCk] >= 2} {
    puts "search_top_mhz = [format %.1f [expr {2 * [divider::rate $topCk] / 1e6}]]"
}
puts "search_top_errors = $topErrors"
