# Junction areas for the device lines of the kit's standard cells, which
# have none: a diffusion 0.29 um long beside the gate, as in the project's
# own cells.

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
