# final value of a single-exponential recovery, from three equally spaced window averages

namespace eval settled {}

# Aitken's extrapolation x2 - d2^2 / (d2 - d1), with d1 = x1 - x0 and d2 = x2 - x1. Windows that
# do not close in on a value (the second step as large as the first, or of the other sign) have
# no final value, and that is an error.
proc settled::final {x0 x1 x2} {
    foreach value [list $x0 $x1 $x2] {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "settled: '$value' is not a number"
        }
    }
    set d1 [expr {double($x1) - $x0}]
    set d2 [expr {double($x2) - $x1}]
    set scale [expr {max(abs($x0), abs($x1), abs($x2))}]
    if {abs($d2) <= 1e-9 * $scale} {
        return [expr {double($x2)}]
    }
    if {$d1 * $d2 <= 0 || abs($d2) >= abs($d1)} {
        error "settled: windows $x0, $x1, $x2 do not close in on a value"
    }
    expr {$x2 - $d2 * $d2 / ($d2 - $d1)}
}
