proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# a tool's output goes to its log, which is shown in part when it fails
proc run {label log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-40 end] \n]
        fail "$label failed, log in $log"
    }
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc metric {path key} {
    if {![regexp "\"$key\":\\s*(\\d+)\[,\\s\}\]" [read_text $path] -> value]} {
        fail "no $key in $path"
    }
    return $value
}

if {[llength $argv] > 1} {
    fail "usage: tclsh scripts/flow.tcl ?RTL_FILE?"
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the OpenROAD flow"
}
set root [file normalize [file join [file dirname [info script]] ..]]
set rtl [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root rtl trim_search.sv]}]]
if {![file isfile $rtl]} {
    fail "missing $rtl"
}
set work [file join $root build flow orfs]
set env(TMPDIR) /tmp
set env(TRIM_SEARCH_SDC) [file join $root flow constraint.sdc]
set make [list nice -n 10 make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work FLOW_HOME=$env(FLOW_HOME) NUM_CORES=2 VERILOG_FILES=$rtl]
set start [clock seconds]

# flow settings as make sees them
if {[catch {exec {*}$make -s print-CORNERS print-SLOW_LIB_FILES print-FAST_LIB_FILES \
        print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR print-OPENROAD_EXE} printed]} {
    fail "the flow's settings can't be read: $printed"
}
set setting {}
foreach line [split $printed \n] {
    if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
        dict set setting $name [string trim $value]
    }
}
foreach name {CORNERS SLOW_LIB_FILES FAST_LIB_FILES RESULTS_DIR REPORTS_DIR LOG_DIR OPENROAD_EXE} {
    if {![dict exists $setting $name] || [dict get $setting $name] eq ""} {
        fail "the flow leaves $name empty"
    }
}
if {[dict get $setting CORNERS] ne "slow fast"} {
    fail "CORNERS is '[dict get $setting CORNERS]', not 'slow fast'"
}
set results [dict get $setting RESULTS_DIR]
set reports [dict get $setting REPORTS_DIR]
set logs [dict get $setting LOG_DIR]

# stock flow and the kit's full rule deck
file delete -force $work
file mkdir $work
run "the flow" [file join $work flow.log] {*}$make finish drc

# routing and rules
set violations [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
incr violations [metric [file join $logs 5_2_route.json] detailedroute__antenna__violating__nets]
incr violations [metric [file join $logs 5_2_route.json] detailedroute__antenna__violating__pins]
set drc [read_text [file join $reports 6_drc.lyrdb]]
if {![regexp {<items>} $drc]} {
    fail "the rule deck's report holds no item list"
}
# global density and 800 um coverage rules are judged on the whole chip after its fill, which a
# block inside the macro can't meet alone, so they are left to the chip
set chip_rules {}
foreach {- name description} [regexp -all -inline {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $drc] {
    if {[regexp -nocase {global \S+ density|chip area} $description]} {
        lappend chip_rules '$name'
    }
}
set chip_errors 0
foreach {- category} [regexp -all -inline {<item>.*?<category>([^<]*)</category>} $drc] {
    if {$category in $chip_rules} {
        incr chip_errors
    } else {
        incr violations
    }
}

# one library corner at a time
set env(FINAL_ODB) [file join $results 6_final.odb]
set env(FINAL_SPEF) [file join $results 6_final.spef]
foreach path [list $env(FINAL_ODB) $env(FINAL_SPEF)] {
    if {![file isfile $path]} {
        fail "missing $path"
    }
}
foreach corner {slow fast} {
    set env(LIBERTY) [dict get $setting [string toupper $corner]_LIB_FILES]
    set log [file join $work slack_$corner.log]
    run "timing at the $corner corner" $log nice -n 10 [dict get $setting OPENROAD_EXE] -exit -no_splash -no_init [file join $root flow slack.tcl]
    set text [read_text $log]
    if {![regexp -line {^constraints complete$} $text]} {
        fail "check_setup found unconstrained paths at the $corner corner, log in $log"
    }
    if {![regexp -line {^electrical (\d+)$} $text -> electrical($corner)]} {
        fail "no electrical count at the $corner corner, log in $log"
    }
    foreach check {setup hold} {
        if {![regexp -line "^slack $check (-?\[0-9\]+\\.\[0-9\]+)\$" $text -> slack($check,$corner)]} {
            fail "no $check slack at the $corner corner, log in $log"
        }
    }
}

puts "route_drc_violations = $violations"
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts "${check}_slack_${corner}_ns = $slack($check,$corner)"
    }
}
puts "flow: [expr {[clock seconds] - $start}] s, slew, load and fanout violations $electrical(slow) slow and\
    $electrical(fast) fast, $chip_errors chip-level density errors left to the chip"
