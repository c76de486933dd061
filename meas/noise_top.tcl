#!/usr/bin/env tclsh
# Largest input-referred noise contributors: noise_top.tcl FILE ?COUNT?
source [file join [file dirname [info script]] rf.tcl]

# Shares of the input-referred noise power (the deck sets sqrnoise, so values are V^2).
# A name that is another name plus a suffix is a part of that device and is left out.
proc noise_shares {path} {
    set figures [dict filter [rf::read_listing $path] key inoise_total*]
    if {![dict exists $figures inoise_total]} {
        error "$path has no inoise_total"
    }
    set total [dict get $figures inoise_total]
    if {$total <= 0} {
        error "$path: inoise_total is not positive"
    }
    set names [lsort [lsearch -all -inline -not [dict keys $figures] inoise_total]]
    set shares {}
    foreach name $names {
        set part 0
        foreach other $names {
            if {$other ne $name && [string first ${other}_ $name] == 0} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend shares [list [string range $name 13 end] [expr {100.0 * [dict get $figures $name] / $total}]]
        }
    }
    return [lsort -real -decreasing -index 1 $shares]
}

if {[info exists argv0] && [file tail $argv0] eq "noise_top.tcl"} {
    lassign $argv path count
    if {$count eq ""} {
        set count 6
    }
    if {$path eq "" || [llength $argv] > 2 || ![string is digit -strict $count]} {
        puts stderr "usage: noise_top.tcl FILE ?COUNT?"
        exit 2
    }
    if {[catch {noise_shares $path} shares]} {
        puts stderr "noise_top: $shares"
        exit 1
    }
    foreach item [lrange $shares 0 [expr {$count - 1}]] {
        puts [format "contributor %s %.1f%%" {*}$item]
    }
}
