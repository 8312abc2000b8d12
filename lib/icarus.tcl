namespace eval ::icarus {}

# run folder of a bench: signoff's, or build/logic when run by hand
proc ::icarus::work_folder {root} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build logic]
    }
    file mkdir $work
    return $work
}

# compile sources with iverilog into image, any error or missing file fails
proc ::icarus::compile {image sources} {
    if {[auto_execok iverilog] eq ""} {
        error "iverilog not found"
    }
    foreach source $sources {
        if {![file readable $source]} {
            error "missing source $source"
        }
    }
    if {[catch {exec -ignorestderr iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
        error "iverilog failed: $output"
    }
    if {$output ne ""} {
        puts $output
    }
}

# run an image with plusargs, echo what it prints and return it, any tool error fails
proc ::icarus::run {image args} {
    if {[auto_execok vvp] eq ""} {
        error "vvp not found"
    }
    set status [catch {exec -ignorestderr vvp -n $image {*}$args 2>@1} output]
    puts $output
    if {$status} {
        error "vvp $image $args failed"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP error|internal error)} $output]} {
        error "vvp $image $args reported an error"
    }
    return $output
}

# the one value printed as "name = N", an integer, else an error
proc ::icarus::figure {output name} {
    set values [regexp -all -inline -line "^$name = (\[0-9\]+)\$" $output]
    if {[llength $values] != 2} {
        error "expected one line '$name = N', found [expr {[llength $values] / 2}]"
    }
    return [lindex $values 1]
}
