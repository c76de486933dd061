# Tests of the results table generators
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root doc tables.tcl]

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

# characteristics

set entries [dict create \
    s21_2g44 {name s21_2g44 figure sp_2g4.s21_db about {S21 at 2.44 GHz} min 10 max {} unit dB stretch false} \
    iip3 {name iip3 figure model.iip3_dbm about {IIP3} min -10 max {} unit dBm stretch true}]

test characteristics-rows {least, typical and greatest with where each was found, in both orders} -body {
    characteristics "row,where,value,unit,netlist\ns21_2g44,ss_hot,11.5876,dB,configured\ns21_2g44,tt,13.7458,dB,configured\ns21_2g44,ff_cold,13.8509,dB,configured\niip3,ff_cold,5.2,dBm,configured\niip3,tt,-5.275,dBm,configured" $entries 1
} -result {| Parameter | Min | Typ (tt) | Max | Unit | Limit | Bench | Source |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | 11.59 (ss_hot) | 13.75 | 13.85 (ff_cold) | dB | at least 10 | sp_2g4 | extracted |
| IIP3 | -5.275 (tt) | -5.275 | 5.2 (ff_cold) | dBm | at least -10 (stretch) | model | model |}

test characteristics-garbled {a value that is not a number fails} -body {
    characteristics "row,where,value,unit,netlist\ns21_2g44,tt,nan,dB,configured" $entries 1
} -returnCodes error -match glob -result {not a number*}

test characteristics-header {a file that is not signoff's fails} -body {
    characteristics "name,value\ns21,1" $entries 1
} -returnCodes error -result {the values file's header is not signoff's}

test entries-limits {the locked file's rows are read with their limits} -body {
    set entry [dict get [spec_entries [list [file join $root signoff chotune.limits.toml]]] nf_5g25]
    list [dict get $entry figure] [dict get $entry max] [dict get $entry unit]
} -result {noise_5g2.nf_db 5.0 dB}

cleanupTests
