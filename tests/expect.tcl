# Tally of the unit tests: expect NAME CONDITION counts a pass or prints the failed case.
set passed 0
set failed 0

proc expect {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAILED: $name"
    }
}
