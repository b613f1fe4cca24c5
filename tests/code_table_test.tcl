# Known-answer tests of scripts/code_table.tcl on run folders written here.
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts code_table.tcl]
set work [file join $root build tests code_table]
set failed 0

proc write_log {folder lines} {
    file mkdir $folder
    set fh [open [file join $folder run.log] w]
    puts $fh [join $lines "\n"]
    close $fh
}

# Each corner steps 20 mV a code from 1.0 V on BL and 1.01 V on BLB. Healthy cells flip below
# 0.62 V (one sample, listed first or last) and opens below 0.80 V, so codes 11 to 18 serve.
# At ff the opens flip below 0.70 V instead, which leaves codes 16 to 18 and code 17.
proc build {dir variant} {
    file delete -force $dir
    foreach corner {tt ss ff sf fs} {
        foreach supply {1.62 1.80 1.98} {
            set tag "${corner}_temp_25.0_vdd_[expr {$supply == 1.80 ? 1.8 : $supply}]"
            set levels {}
            for {set k 0} {$k <= 63} {incr k} {
                lappend levels [format "level_a_%02d = %.4f" $k [expr {1.0 - 0.02 * $k}]]
                lappend levels [format "level_b_%02d = %.4f" $k [expr {1.01 - 0.02 * $k}]]
            }
            write_log [file join $dir steps spec steps $tag] $levels
            set samples {0.55 0.62 0.50}
            if {$corner eq "ss"} {set samples {0.62 0.50 0.55}}
            set n 0
            foreach vh $samples {
                incr n
                set line "vh_v = $vh"
                if {$variant eq "garbled" && $corner eq "sf" && $n == 2} {set line "vh_v = nan0.6"}
                write_log [file join $dir sweep spec window ${tag}_sample_$n] [list $line "stress_ns = 8.5"]
            }
            set vd [expr {$corner eq "ff" ? 0.70 : 0.80}]
            write_log [file join $dir sweep spec window_open $tag] [list "vd_v = $vd"]
        }
    }
    if {$variant eq "missing"} {
        file delete -force [file join $dir sweep spec window_open fs_temp_25.0_vdd_1.8]
    }
}

proc run {dir} {
    global script
    set table [file join $dir table.spice]
    set status [catch {exec tclsh $script [file join $dir sweep] [file join $dir sweep] [file join $dir steps] $table 2>@1} output]
    return [list $status $table]
}

# KNOWN ANSWER
build [file join $work good] good
lassign [run [file join $work good]] status table
if {$status} {
    puts "code_table: the good case failed"
    incr failed
} else {
    set fh [open $table]
    set text [read $fh]
    close $fh
    if {![regexp {\.param k_1v62=17 k_1v80=17 k_1v98=17} $text]} {
        puts "code_table: expected code 17 at every supply"
        incr failed
    }
    if {![regexp {tt  healthy flips below 0\.620 V \(highest of 3 samples\), 500 kohm open below 0\.800 V, stress 8\.5 ns: codes 11 to 18} $text]} {
        puts "code_table: the tt window is wrong"
        incr failed
    }
    if {![regexp {ss  healthy flips below 0\.620 V} $text]} {
        puts "code_table: the highest sample was not taken when it comes first"
        incr failed
    }
}

# INPUTS THAT MUST FAIL
foreach variant {missing garbled} {
    build [file join $work $variant] $variant
    lassign [run [file join $work $variant]] status table
    if {!$status} {
        puts "code_table: the $variant case did not fail"
        incr failed
    }
}

if {$failed} {
    puts "code_table: $failed checks failed"
    exit 1
}
puts "code_table: passed"
