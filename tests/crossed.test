package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts crossed.tcl]

proc write_file {name text} {
    set path [makeFile {} $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

test table-rows "each row keeps its own worst and status, in order" -body {
    set path [write_file table.md "$header| Gain | at least 60 | 90.1 | deg | sf | 90.1 | 90.1 | met on the schematic |
| Ripple | at most 586 | 612 | uV | fs | 612 | 612 | missed on the schematic |
"]
    lmap row [crossed::read_table $path] {list [lindex $row 2] [lindex $row 5]}
} -result {{90.1 {met on the schematic}} {612 {missed on the schematic}}}

test table-missing "a missing table is an error" -body {
    crossed::read_table [file join [temporaryDirectory] no_such_table.md]
} -returnCodes error -match glob -result {no table at *}

test table-header "a table with another header is an error" -body {
    crossed::read_table [write_file bad_header.md "| Row | Worst |\n|---|---|\n| Gain | 90 |\n"]
} -returnCodes error -match glob -result {unexpected table header*}

test table-short-row "a row with a cell missing is an error" -body {
    crossed::read_table [write_file short_row.md "$header| Gain | at least 60 | 90.1 | deg | sf | 90.1 | met |\n"]
} -returnCodes error -match glob -result {expected 8 cells*}

test figures-line "the figures of the named bench and corner, not another's" -body {
    set path [write_file sim.log "stability fs: pm_900_deg=90.79, idd_ua=943.14
stability sf: pm_900_deg=91.5, idd_ua=1034.7
row stability_900, met on the schematic
"]
    crossed::read_figures $path stability sf
} -result {pm_900_deg 91.5 idd_ua 1034.7}

test figures-absent "a log without the bench's line is an error" -body {
    crossed::read_figures [write_file empty.log "SIGNOFF ERROR: something\n"] stability sf
} -returnCodes error -match glob -result {no figures of stability at sf*}

test figures-garbled "a figure without a value is an error" -body {
    crossed::read_figures [write_file garbled.log "stability sf: pm_900_deg=90.1, idd_ua\n"] stability sf
} -returnCodes error -match glob -result {unparsed figure*}

cleanupTests
