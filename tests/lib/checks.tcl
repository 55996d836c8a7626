# pass and fail counting shared by the unit tests

set passed 0
set failed 0

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc check {name condition} {
    global passed failed
    if {$condition} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

proc fails {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $message"
    }
}
