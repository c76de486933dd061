#!/usr/bin/env tclsh
# Worst of the four pin codes' PREFIX_CODE figures in a log (worst_of.tcl LOG PREFIX min|max FIGURE)
source [file join [file dirname [info script]] rf.tcl]

proc worst_of_codes {path prefix sense} {
    set figures [rf::log_figures $path ${prefix}_*]
    set values {}
    foreach code {00 01 11 10} {
        if {![dict exists $figures ${prefix}_$code]} {
            error "$path has no ${prefix}_$code"
        }
        lappend values [dict get $figures ${prefix}_$code]
    }
    return [rf::worst $sense $values]
}

if {[info exists argv0] && [file tail $argv0] eq "worst_of.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: worst_of.tcl LOG PREFIX min|max FIGURE"
        exit 2
    }
    lassign $argv path prefix sense figure
    if {[catch {worst_of_codes $path $prefix $sense} value]} {
        puts stderr "worst_of: $value"
        exit 1
    }
    puts "$figure = $value"
}
