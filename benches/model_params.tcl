# Writes model_params.txt for the column model in $SIGNOFF_DIR from the block simulations at
# the corner that signoff sets.
# usage: tclsh benches/model_params.tcl
source [file join [file dirname [info script]] model model_lib.tcl]

set root [pwd]
set dir $env(SIGNOFF_DIR)
set params [model::corner_params $root $dir]
puts [format "iref_top_ua = %.4f" [expr {[lindex [dict get $params iref] end 1] * 1e6}]]
puts [format "tpw_ns = %.4f" [expr {[dict get $params tpw] * 1e9}]]
