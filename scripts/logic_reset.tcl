# trim-search logic out of reset in Icarus
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib icarus.tcl]

set work [::icarus::work_folder $root]
set image [file join $work logic_reset.vvp]

if {[catch {
    ::icarus::compile $image [list [file join $root tb logic_reset.sv] [file join $root rtl trim_search.sv]]
    ::icarus::figure [::icarus::run $image] unknown_outputs
} message]} {
    puts stderr "logic_reset: $message"
    exit 1
}
