# Tests of the README results table generator
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root doc results_table.tcl]

set figures [dict create "S21 at 2.44 GHz" sp_2g4.s21_db "Model agreement" model.s21_error_db]
set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|"

test results-rows {each row names its bench, and the model's figures say model} -body {
    table_rows "$header\n| S21 at 2.44 GHz | at least 10 | 11.588 | dB | ss_hot | 11.588 | 13.851 | met |\n| Model agreement | at most 1 | 0.19 | dB | tt | 0.1 | 0.19 | met |" $figures 1
} -result {| Row | Limit | Worst | Unit | Where | Source | Bench | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 10 | 11.588 | dB | ss_hot | extracted | sp_2g4 | met |
| Model agreement | at most 1 | 0.19 | dB | tt | model | model | met |}

test results-schematic {a configuration without layout is the schematic} -body {
    lindex [split [table_rows "$header\n| S21 at 2.44 GHz | at least 10 | 11.588 | dB | ss_hot | 11.588 | 13.851 | met |" $figures 0] \n] 2
} -result {| S21 at 2.44 GHz | at least 10 | 11.588 | dB | ss_hot | schematic | sp_2g4 | met |}

test results-unknown-row {a row the configuration does not hold fails} -body {
    table_rows "$header\n| NF at 9 GHz | at most 4 | 2 | dB | tt | 2 | 2 | met |" $figures 1
} -returnCodes error -result {no row of the configuration reads 'NF at 9 GHz'}

test results-garbled {a row with a cell missing fails} -body {
    table_rows "$header\n| S21 at 2.44 GHz | at least 10 | 11.588 | dB | ss_hot | met |" $figures 1
} -returnCodes error -match glob -result {not a table row*}

test results-header {a table that is not signoff's fails} -body {
    table_rows "| Name | Value |\n|---|---|" $figures 1
} -returnCodes error -result {the table's header is not signoff's}

test results-missing {a missing configuration fails} -body {
    spec_figures [list [file join $root signoff none.toml]]
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
