# The figures that signoff sim printed for one bench, from its line
#   BENCH CORNER[ SETTINGS]: name=value, name=value
# read by the convergence and crossed-corner runners alike. Every item of the
# line must parse; a line that is missing or garbled is an error.

namespace eval figures {}

# Returns {name value ...} as printed. The line's head is the corner and
# then only settings (name=value), so that a mismatch summary ("tt mismatch:")
# is not taken for the nominal run. With a label, only the line whose corner
# is that label counts.
proc figures::parse {text bench {label ""}} {
    foreach line [split $text \n] {
        if {[string first "$bench " $line] != 0} continue
        set colon [string first ": " $line]
        if {$colon < 0} continue
        set head [string range $line [string length "$bench "] [expr {$colon - 1}]]
        set settings [lassign [split $head] corner]
        if {$corner eq "" || ($label ne "" && $corner ne $label)} continue
        if {[llength [lsearch -all -inline -not -regexp $settings {^\w+=\S+$}]] > 0} continue
        set figures {}
        foreach item [split [string range $line [expr {$colon + 2}] end] ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
                error "unparsed figure '[string trim $item]' of $bench"
            }
            lappend figures $name $value
        }
        return $figures
    }
    if {$label ne ""} {
        error "no figures of $bench at $label"
    }
    error "no figures of $bench in the output"
}
