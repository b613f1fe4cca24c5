# Runs the model parameter file's reader and writer, and the Iref resampling, on known inputs.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/model/model_lib.tcl

set passed 0
set failed 0
proc check {name good {result ""}} {
    global passed failed
    if {$good} {incr passed} else {incr failed; puts "FAILED: $name $result"}
}

# READER
set params [model::read_params tests/cases/model_params_good.txt]
check good [expr {[dict get $params tpw] == 5.31e-9 && [llength [dict get $params iref]] == 10
    && [lindex [dict get $params iref] 9 1] == 7.02e-6}] $params
foreach name {unknown unparsed missing} {
    set status [catch {model::read_params tests/cases/model_params_$name.txt} message]
    check $name $status "was read: $message"
}

# WRITER
# Written and read back, and refused when a name is missing.
set scratch [file join build tests model_params]
file mkdir $scratch
model::write_params $params [file join $scratch written.txt]
set again [model::read_params [file join $scratch written.txt]]
set same 1
foreach name {vdd cbl ct tpw vflip vh} {
    if {abs([dict get $again $name] - [dict get $params $name]) > 1e-6 * abs([dict get $params $name])} {set same 0}
}
check round_trip [expr {$same && [llength [dict get $again iref]] == 10}]
check write_missing [catch {model::write_params [dict remove $params vh] [file join $scratch short.txt]}]

# READ CURRENT AT A LEVEL
# A sweep with I = 4 uA/V * V, points every 0.3 V up to 1.9 V, taken at 10 levels to 1.8 V.
set sweep {}
foreach volts {0 0.3 0.6 0.9 1.2 1.5 1.8 1.9} {lappend sweep [list $volts [expr {4e-6 * $volts}]]}
set exact 1
for {set i 0} {$i < 10} {incr i} {
    set volts [expr {$i == 9 ? 1.8 : 1.8 * $i / 9}]
    if {abs([model::current_at $sweep $volts] - 4e-6 * $volts) > 1e-12} {set exact 0}
}
check current_at $exact
check current_at_short [catch {model::current_at [lrange $sweep 0 5] 1.8}]
check current_at_beyond [catch {model::current_at $sweep 2.0}]

puts "model_params: $passed passed, $failed failed"
exit [expr {$failed > 0}]
