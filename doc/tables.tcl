#!/usr/bin/env tclsh
# Results tables from a signoff run of signoff/chotune.toml:
#   tables.tcl readme TABLE README        README's results, from spec/table.md
#   tables.tcl datasheet VALUES DATASHEET the datasheet's characteristics, from spec/values.csv
# The rows' figures are read from the configuration and its limits file, so that
# each figure says whether it comes from the model or the extracted core.

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# every [[spec]] entry of the given TOML files, by name: figure, about, min, max, unit, stretch
proc spec_entries {paths} {
    set entries [dict create]
    foreach path $paths {
        foreach block [lrange [regsplit {\n\[\[} [read_text $path]] 1 end] {
            if {![string match {spec]]*} $block]} {
                continue
            }
            set entry [dict create min "" max "" unit "" stretch false]
            foreach key {name figure about min max unit stretch} {
                if {[regexp -line "^$key = \"?(\[^\"\]*)\"?\$" $block -> value]} {
                    dict set entry $key $value
                }
            }
            foreach key {name figure about} {
                if {![dict exists $entry $key]} {
                    error "$path: a spec entry without $key"
                }
            }
            dict set entries [dict get $entry name] $entry
        }
    }
    return $entries
}

# about text to figure
proc spec_figures {paths} {
    set figures [dict create]
    dict for {name entry} [spec_entries $paths] {
        dict set figures [dict get $entry about] [dict get $entry figure]
    }
    return $figures
}

proc regsplit {pattern text} {
    set parts {}
    set start 0
    foreach match [regexp -all -indices -inline $pattern $text] {
        lassign $match first last
        lappend parts [string range $text $start [expr {$first - 1}]]
        set start [expr {$last + 1}]
    }
    lappend parts [string range $text $start end]
    return $parts
}

# The source of a figure: the model bench's figures are the model's, every other
# figure comes from a configuration that simulates the extracted core.
proc source_of {figure extracted} {
    if {[string match model.* $figure]} {
        return model
    }
    return [expr {$extracted ? "extracted" : "schematic"}]
}

proc table_rows {text figures extracted} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
        error "the table's header is not signoff's"
    }
    set rows [list \
        "| Row | Limit | Worst | Unit | Where | Source | Bench | Status |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "not a table row: $line"
        }
        lassign $cells about limit worst unit where least greatest status
        if {![dict exists $figures $about]} {
            error "no row of the configuration reads '$about'"
        }
        set figure [dict get $figures $about]
        set bench [lindex [split $figure .] 0]
        if {$worst eq ""} {
            set worst "none"
        }
        lappend rows "| $about | $limit | $worst | $unit | $where | [source_of $figure $extracted] | $bench | $status |"
    }
    return [join $rows \n]
}

# The datasheet's characteristics: per row, the least and greatest value with where each
# was found, and the value at tt. values.csv rows are "row,where,value,unit,netlist".
proc characteristics {text entries extracted} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "the values file's header is not signoff's"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "not a values line: $line"
        }
        lassign $fields row where value
        if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
            error "not a number: $line"
        }
        dict lappend values $row [list $where $value]
    }
    set rows [list \
        "| Parameter | Min | Typ (tt) | Max | Unit | Limit | Bench | Source |" \
        "|---|---|---|---|---|---|---|---|"]
    dict for {name entry} $entries {
        if {![dict exists $values $name]} {
            continue
        }
        set points [lsort -real -index 1 [dict get $values $name]]
        lassign [lindex $points 0] low_where low
        lassign [lindex $points end] high_where high
        set typical -
        foreach point $points {
            if {[lindex $point 0] eq "tt"} {
                set typical [format %.4g [lindex $point 1]]
            }
        }
        set limit {}
        if {[dict get $entry min] ne ""} {
            lappend limit "at least [dict get $entry min]"
        }
        if {[dict get $entry max] ne ""} {
            lappend limit "at most [dict get $entry max]"
        }
        if {[dict get $entry stretch] eq "true"} {
            lappend limit "(stretch)"
        }
        set figure [dict get $entry figure]
        lappend rows [format "| %s | %.4g (%s) | %s | %.4g (%s) | %s | %s | %s | %s |" \
            [dict get $entry about] $low $low_where $typical $high $high_where [dict get $entry unit] \
            [join $limit " "] [lindex [split $figure .] 0] [source_of $figure $extracted]]
    }
    return [join $rows \n]
}

# text of path with the block between its two marks replaced
proc replace_block {path begin_mark end_mark block} {
    set text [read_text $path]
    set first [string first $begin_mark $text]
    set last [string first $end_mark $text]
    if {$first < 0 || $last < $first} {
        error "$path has no marks for the generated table"
    }
    return [string replace $text $first [expr {$last - 1}] "$begin_mark\n$block\n"]
}

if {[info exists argv0] && [file tail $argv0] eq "tables.tcl"} {
    if {[llength $argv] != 3 || [lindex $argv 0] ni {readme datasheet}} {
        puts stderr "usage: tables.tcl readme TABLE README | tables.tcl datasheet VALUES DATASHEET"
        exit 2
    }
    lassign $argv kind input output
    if {[catch {
        set root [file dirname [file dirname [file normalize [info script]]]]
        set config [file join $root signoff chotune.toml]
        set paths [list [file join $root signoff chotune.limits.toml] $config]
        set extracted [regexp -line {^layout = } [read_text $config]]
        set end_mark "<!-- end of generated table -->"
        if {$kind eq "readme"} {
            set begin_mark "<!-- results: generated by doc/tables.tcl from signoff's spec/table.md, not edited -->"
            set block [table_rows [read_text $input] [spec_figures $paths] $extracted]
        } else {
            set begin_mark "<!-- characteristics: generated by doc/tables.tcl from signoff's spec/values.csv, not edited -->"
            set block [characteristics [read_text $input] [spec_entries $paths] $extracted]
        }
        set text [replace_block $output $begin_mark $end_mark $block]
        set handle [open $output w]
        puts -nonewline $handle $text
        close $handle
    } message]} {
        puts stderr "tables: $message"
        exit 1
    }
}
