# pass and fail counting for the project's tests

set passed 0
set failed 0

proc check {name script expected {tolerance 0}} {
    global passed failed
    if {[catch {uplevel 1 $script} value]} {
        set value "error: $value"
    }
    if {$tolerance > 0 && [string is double -strict $value] && [string is double -strict $expected]} {
        set good [expr {abs($value - $expected) <= $tolerance}]
    } else {
        set good [string equal $value $expected]
    }
    if {$good} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name: got $value, expected $expected"
    }
}

proc fails {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name: expected an error matching '$pattern', got '$message'"
    }
}
