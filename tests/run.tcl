#!/usr/bin/env tclsh
# Runs every tests/meas/*.test and closes with one count line
set folder [file join [file dirname [file normalize [info script]]] meas]
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $files] == 0} {
    puts stderr "no test files in $folder"
    exit 1
}
foreach path $files {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no tcltest summary, counted as a failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
puts "meas: $passed passed, $failed failed"
exit [expr {$failed > 0}]
