# The kit's standard cells as SPICE subcircuits, with junction areas added to
# their device lines, which have none: a diffusion 0.29 um long beside the
# gate, as in the project's own cells.

namespace eval junctions {}

proc junctions::add {line} {
    if {![regexp -nocase {\sw=([0-9.e+-]+)u\s} "$line " -> width]} {
        error "no width in device line '$line'"
    }
    # widths are written in microns of the 1e-6 scale, such as w=420000u
    set w [expr {$width * 1e-6}]
    set area [format %.4g [expr {0.29 * $w}]]
    set perimeter [format %.4g [expr {2 * ($w + 0.29)}]]
    return "$line ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Every subcircuit of a cell file, as {cell {pins PINS lines LINES}}, its
# lines from .subckt to .ends with junction areas added
proc junctions::cells {path} {
    if {![file readable $path]} {
        error "no cell file at $path"
    }
    set found [dict create]
    set cell ""
    set fh [open $path]
    while {[gets $fh line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            dict set found $cell pins [regexp -all -inline {\S+} $rest]
            dict set found $cell lines [list $line]
        } elseif {$cell ne ""} {
            if {[regexp -nocase {^X\S*\s.*sky130_fd_pr__[np]fet} $line]} {
                set line [junctions::add $line]
            }
            dict with found $cell {lappend lines $line}
            if {[regexp -nocase {^\.ends} $line]} {set cell ""}
        }
    }
    close $fh
    return $found
}
