package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts converge.tcl]

proc near {a b} {expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)}}

test settings-read "the settings line gives its three values" -body {
    set values [converge::settings "title\n.param tper=7.8n\n.param step_cap=1n rel_tol=1e-3 tr_tol=7\n.end"]
    list [dict get $values step_cap] [dict get $values rel_tol] [dict get $values tr_tol]
} -result {1n 1e-3 7}

test settings-extra "other parameters on the line are kept" -body {
    dict get [converge::settings ".param step_cap=1n rel_tol=1e-3 tr_tol=7 device_bypass=1"] device_bypass
} -result 1

test settings-missing "a line without trtol fails" -body {
    converge::settings ".param step_cap=1n rel_tol=1e-3"
} -returnCodes error -match glob -result {*no tr_tol*}

test settings-none "a deck without the line fails" -body {
    converge::settings "title\n.tran 50p 1u 0 1n\n.end"
} -returnCodes error -match glob -result {*no .param line*}

test number-suffixes "scale suffixes, and meg before m" -body {
    list [near [converge::number 50p] 50e-12] [near [converge::number 1n] 1e-9] \
        [near [converge::number 2meg] 2e6] [near [converge::number 3m] 3e-3] \
        [near [converge::number -1.5e-3] -1.5e-3]
} -result {1 1 1 1 1}

test number-garbled "a garbled value fails" -body {
    converge::number 1..5n
} -returnCodes error -match glob -result {not a number*}

test tightened-values "half the cap, a quarter of reltol, half of trtol" -body {
    set tight [converge::tightened {step_cap 1n rel_tol 1e-3 tr_tol 7}]
    list [near [converge::number [dict get $tight step_cap]] 0.5e-9] \
        [near [dict get $tight rel_tol] 2.5e-4] [dict get $tight tr_tol]
} -result {1 1 3.5}

test tightened-small "a trtol of 1 goes to 0.5" -body {
    dict get [converge::tightened {step_cap 1n rel_tol 1e-3 tr_tol 1}] tr_tol
} -result 0.5

test tightened-own-trtol "a deck's tight_tr_tol replaces half of trtol" -body {
    dict get [converge::tightened {step_cap 50p rel_tol 1e-3 tr_tol 1 tight_tr_tol 1}] tr_tol
} -result 1

test tightened-looser "a tight_tr_tol looser than trtol fails" -body {
    converge::tightened {step_cap 50p rel_tol 1e-3 tr_tol 1 tight_tr_tol 2}
} -returnCodes error -match glob -result {*looser*}

test figures-line "figures of one bench, its own line only" -body {
    set text "converge: start\nadc tt: code_error_lsb=0.44, fs_vpp=1.188, trim_cycles=44.2\nripple tt: ripple_uv=163"
    set figures [dict get [converge::figures adc $text] scalars]
    list [dict get $figures code_error_lsb] [dict get $figures fs_vpp] [dict size $figures]
} -result {0.44 1.188 3}

test figures-at "a line with parameter settings still counts" -body {
    dict get [dict get [converge::figures adc_gates "adc_gates tt rel_tol=0.00025 step_cap=0.5n: power_mw=2.26"] scalars] power_mw
} -result 2.26

test figures-mismatch-line "a mismatch summary line is not the nominal run's" -body {
    set text "trim tt mismatch: kept=58..65(sigma 3.16), offset_trimmed_uv=19.4..195.7(sigma 79.8)\ntrim tt: kept=64, offset_trimmed_uv=8.2452"
    dict get [dict get [converge::figures trim $text] scalars] offset_trimmed_uv
} -result 8.2452

test figures-other-bench "adc does not pick up adc_gates" -body {
    converge::figures adc "adc_gates tt: power_mw=2.26"
} -returnCodes error -match glob -result {no figures of adc*}

test figures-garbled "an item without a value fails, not passed over" -body {
    converge::figures adc "adc tt: code_error_lsb=0.44, fs_vpp"
} -returnCodes error -match glob -result {unparsed figure 'fs_vpp'*}

test figures-bad-number "a value that is no number fails" -body {
    converge::figures adc "adc tt: code_error_lsb=nan"
} -returnCodes error -match glob -result {not a number*}

test figures-range "a vector's range is kept apart from the scalars, by name" -body {
    set figures [converge::figures ripple "ripple tt: value=-0.329..0.900, ripple_uv=157.2"]
    list [dict keys [dict get $figures scalars]] [dict get $figures ranges]
} -result {ripple_uv value}

test figures-range-garbled "a range with a garbled end fails" -body {
    converge::figures ripple "ripple tt: value=-0.329..x, ripple_uv=157.2"
} -returnCodes error -match glob -result {not a number*}

test limits-rows "max and min rows, stretch rows left out" -body {
    set text {
[[spec]]
name = "function"
figure = "adc.code_error_lsb"
max = 2

[[spec]]
name = "trim_range"
figure = "trimdac.range_mv"
min = 30

[[spec]]
name = "sndr_stretch"
figure = "model.sndr_db"
min = 58
stretch = true

[[bench]]
name = "adc"
}
    set limits [converge::limits $text]
    list [dict get $limits adc.code_error_lsb] [dict get $limits trimdac.range_mv] [dict exists $limits model.sndr_db]
} -result {{max 2.0} {min 30.0} 0}

test allowance-max "a tenth of the room under a max" -body {
    lassign [converge::allowance 0.44 {max 2.0}] allowed
    near $allowed 0.156
} -result 1

test allowance-min "a tenth of the room over a min" -body {
    lassign [converge::allowance 38.5 {min 30.0}] allowed
    near $allowed 0.85
} -result 1

test allowance-none "5% of the figure without a limit, by magnitude" -body {
    lassign [converge::allowance -2723 {}] allowed basis
    list [near $allowed 136.15] $basis
} -result {1 {5% of the figure}}

test allowance-nearest "the nearer of two limits sets it, in either order" -body {
    lassign [converge::allowance 8.0 {max 10.0 min 0.0}] first
    lassign [converge::allowance 8.0 {min 0.0 max 10.0}] second
    lassign [converge::allowance 2.0 {max 10.0 min 0.0}] third
    list [near $first 0.2] [near $second 0.2] [near $third 0.2]
} -result {1 1 1}

test allowance-failing "a figure past its limit allows no move" -body {
    lindex [converge::allowance 2.5 {max 2.0}] 0
} -result 0.0

test compare-moves "a move under the allowance passes, one over it fails" -body {
    set limits {adc.code_error_lsb {max 2.0}}
    set rows [converge::compare adc {code_error_lsb 0.44 fs_vpp 1.188} {code_error_lsb 0.50 fs_vpp 1.30} $limits]
    lmap row $rows {list [lindex $row 0] [lindex $row end]}
} -result {{code_error_lsb 1} {fs_vpp 0}}

test compare-zero "a zero figure that stays zero holds, one that leaves zero does not" -body {
    set rows [converge::compare trim {bit_5 0 bit_4 0} {bit_5 0 bit_4 1.8} {}]
    lmap row $rows {lindex $row 6}
} -result {1 0}

test compare-sign "a move down counts as much as a move up" -body {
    set limits {adc.code_error_lsb {max 2.0}}
    set up [converge::compare adc {code_error_lsb 0.44} {code_error_lsb 0.64} $limits]
    set down [converge::compare adc {code_error_lsb 0.44} {code_error_lsb 0.24} $limits]
    list [lindex $up 0 end] [lindex $down 0 end]
} -result {0 0}

test compare-missing "a figure missing from the tighter run fails" -body {
    converge::compare adc {code_error_lsb 0.44} {fs_vpp 1.188} {}
} -returnCodes error -match glob -result {*missing from the tighter run*}

cleanupTests
