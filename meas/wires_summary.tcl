#!/usr/bin/env tclsh
# Worst figures of each pin code over a bond-wire grid (wires_summary.tcl RUNS BENCH...)
source [file join [file dirname [info script]] sp_figures.tcl]

# bench: pin code (band1 band0), centre and channel edges, as the post lines give them
set benches {
    sp_2g4     11 2.44e9 2.4e9  2.4835e9
    sp_3g5     01 3.5e9  3.4e9  3.6e9
    sp_5g2     00 5.25e9 5.15e9 5.35e9
    sp_5g2_alt 10 5.25e9 5.15e9 5.35e9
}
set sweep {991 0.1e9 10e9}

# {sense figure heading} of the summary's columns
set columns {
    min mu_min             "Least mu"
    min mu_inband_min      "Least mu from 0.5 GHz"
    max s11_db             "Worst S11 at the centre (dB)"
    max s11_channel_max_db "Worst S11 over the channel (dB)"
}

# Figures of every run of bench under runs (signoff's spec/BENCH/RUN/sp.txt), as a
# dict from the run's folder name to its figure dict
proc bench_figures {runs bench} {
    set index [lsearch -exact $::benches $bench]
    if {$index < 0 || $index % 5 != 0} {
        error "unknown bench '$bench'"
    }
    lassign [lrange $::benches $index+1 $index+4] code centre low high
    set folders [lsort [glob -nocomplain -type d -directory [file join $runs spec $bench] *]]
    if {[llength $folders] == 0} {
        error "no runs of $bench in [file join $runs spec $bench]"
    }
    set figures [dict create]
    foreach folder $folders {
        set rows [rf::read_sparams [file join $folder sp.txt]]
        if {[catch {rf::check_sweep $rows {*}$::sweep} message]} {
            error "[file join $folder sp.txt]: $message"
        }
        set values [dict create]
        foreach line [sp_figures $rows $centre $low $high] {
            regexp {^(\S+) = (\S+)$} $line -> name value
            dict set values $name $value
        }
        dict set figures [file tail $folder] $values
    }
    return [list $code $figures]
}

# the worst of one figure over the runs, and the run that gave it
proc worst_run {figures sense name} {
    set best {}
    dict for {run values} $figures {
        set value [dict get $values $name]
        if {$best eq "" || ($sense eq "min" && $value < [lindex $best 0]) || ($sense eq "max" && $value > [lindex $best 0])} {
            set best [list $value $run]
        }
    }
    return $best
}

# one table row per bench
proc wires_summary {runs benches} {
    set heading "| Bench | Code | Runs |"
    set rule "|---|---|---|"
    foreach {sense name title} $::columns {
        append heading " $title | Where |"
        append rule "---|---|"
    }
    set lines [list $heading $rule]
    foreach bench $benches {
        lassign [bench_figures $runs $bench] code figures
        set line "| $bench | $code | [dict size $figures] |"
        foreach {sense name title} $::columns {
            lassign [worst_run $figures $sense $name] value run
            append line " $value | $run |"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "wires_summary.tcl"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: wires_summary.tcl RUNS BENCH..."
        exit 2
    }
    if {[catch {wires_summary [lindex $argv 0] [lrange $argv 1 end]} summary]} {
        puts stderr "wires_summary: $summary"
        exit 1
    }
    puts $summary
}
