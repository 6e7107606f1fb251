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

# A sweep folder with three runs: met, missed a row, and stopped before its table
proc sweep_folder {} {
    global header
    set outdir [file join [temporaryDirectory] sweep]
    file delete -force $outdir
    foreach {corner status worst} {sf met 90.1 fs missed 612} {
        file mkdir [file join $outdir $corner ripple spec]
        set fh [open [file join $outdir $corner ripple.log] w]
        puts $fh "ripple $corner: ripple_worst_uv=$worst"
        close $fh
        set fh [open [file join $outdir $corner ripple spec table.md] w]
        puts -nonewline $fh "$header| Ripple | at most 586 | $worst | uV | $corner | $worst | $worst | $status on the schematic |\n"
        close $fh
    }
    file mkdir [file join $outdir ff ripple]
    set fh [open [file join $outdir ff ripple.log] w]
    puts $fh "SIGNOFF ERROR: the deck did not parse"
    close $fh
    return $outdir
}

# The written table's lines below its six lines of heading
proc table_lines {path} {
    set fh [open $path]
    set lines [lrange [split [string trim [read $fh]] \n] 6 end]
    close $fh
    return $lines
}

test write-missed-row "a run that missed a row is tabulated with its status and counted as missed, not as not run" -body {
    set outdir [sweep_folder]
    set path [file join [temporaryDirectory] sweep.md]
    set counts [crossed::write_table $path $outdir {sf fs ff} ripple \
        [dict create {sf ripple} 0 {fs ripple} 1 {ff ripple} 1]]
    set lines [table_lines $path]
    list $counts [lmap line $lines {lindex [split $line |] end-1}]
} -cleanup {
    file delete -force $outdir $path
} -result {{1 1} {{ met on the schematic } { missed on the schematic } { did not run, see */ff/ripple.log }}} -match glob

test write-figures "each tabulated run keeps the figures of its own corner" -body {
    set outdir [sweep_folder]
    set path [file join [temporaryDirectory] sweep.md]
    crossed::write_table $path $outdir {fs sf} ripple [dict create {sf ripple} 0 {fs ripple} 1]
    set lines [table_lines $path]
    lmap line $lines {string trim [lindex [split $line |] 3]}
} -cleanup {
    file delete -force $outdir $path
} -result {{ripple_worst_uv 612} {ripple_worst_uv 90.1}}

cleanupTests
