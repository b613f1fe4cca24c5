# The model bench: block simulations, the steps deck on the transistors and the column model
# in Icarus with the same stimulus, compared level by level.
# usage: tclsh benches/model.tcl
source [file join [file dirname [info script]] model model_lib.tcl]

set root [pwd]
set dir $env(SIGNOFF_DIR)

# PARAMETERS
set params [model::corner_params $root $dir]

# TRANSISTORS
model::deck [file join $root benches steps.sp] $dir steps "Fenmark model bench: the steps deck on the column"
set log [model::ngspice $dir steps]
if {[catch {model::levels $log} transistors]} {model::fail "steps deck: $transistors"}

# MODEL
set sources [list [file join $root benches model column_model_tb.sv] [file join $root rtl column_model.sv]]
if {[catch {exec iverilog -g2012 -o [file join $dir column_model_tb.vvp] {*}$sources 2>@1} message]} {
    model::fail "iverilog: $message"
}
if {[catch {exec sh -c "cd '$dir' && vvp -n column_model_tb.vvp > column_model.log 2>&1"} message]} {
    model::fail "vvp failed (see [file join $dir column_model.log])"
}
set fh [open [file join $dir column_model.log]]
set output [read $fh]
close $fh
if {[catch {model::levels $output} levels]} {model::fail "column model: $levels"}

# AGREEMENT
lassign [model::bl_error $levels $transistors] error where
lassign $where side code
puts [format "bl_error_mv = %.2f" $error]
puts "largest difference on bitline $side after code $code"
puts [format "iref_top_ua = %.4f" [expr {[lindex [dict get $params iref] end 1] * 1e6}]]
puts [format "tpw_ns = %.4f" [expr {[dict get $params tpw] * 1e9}]]
puts [format "charge_back_fc = %.3f" [expr {-[lindex [dict get $params iref] 0 1] * [dict get $params tpw] * 1e15}]]
puts [format "vflip_v = %.4f" [dict get $params vflip]]
puts [format "vh_v = %.4f" [dict get $params vh]]
puts [format "ct_ff = %.2f" [expr {[dict get $params ct] * 1e15}]]
puts [format "cbl_ff = %.2f" [expr {[dict get $params cbl] * 1e15}]]
