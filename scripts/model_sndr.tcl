# peak sndr of the model over an amplitude sweep, parameters from block simulations at this corner
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_params.tcl]
source [file join $root lib dft.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "model_sndr: $name is not set"
        exit 2
    }
}

set full_scale 1.5
set amplitudes_dbfs {-20 -12 -9 -6 -4 -3 -2 -1}
set count 32768
set settle 1024
set tone 37
set sample_hz 256e3
lassign [::dft::band $count $sample_hz 23 1000] first last
set folder [file join $env(SIGNOFF_DIR) model]
set seed [expr {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : 1}]

# block simulations
if {[catch {::model::extract $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_TEMP)} result]} {
    puts stderr $result
    exit 1
}
lassign $result parameters figures
foreach line [::model::report $parameters $figures] {
    puts $line
}
dict set parameters SEED $seed

# model and sine testbench
set program [file join $folder sine.vvp]
if {[catch {exec iverilog -g2012 -DOKEMOD_PARAMS=[::model::overrides $parameters] -o $program \
        [file join $root model sine_tb.sv] [file join $root model okemod_model.sv] 2>@1} message]} {
    puts stderr "model_sndr: iverilog failed: $message"
    exit 1
}

# two runs at a time, each amplitude with its own record
proc start {program folder amplitude tone count settle} {
    set bits [file join $folder bits_$amplitude.txt]
    file delete $bits
    set volts [expr {$::full_scale * 10.0 ** ($amplitude / 20.0)}]
    set pipe [open "|nice -n 10 vvp -n $program +amplitude=$volts +bin=$tone +count=$count +settle=$settle +out=$bits 2>@1" r]
    return [list $pipe $bits]
}

set sndr [dict create]
set pending $amplitudes_dbfs
while {[llength $pending] > 0} {
    set running {}
    foreach amplitude [lrange $pending 0 1] {
        lappend running $amplitude [start $program $folder $amplitude $tone $count $settle]
    }
    set pending [lrange $pending 2 end]
    foreach {amplitude run} $running {
        lassign $run pipe bits
        set output [read $pipe]
        if {[catch {close $pipe} message] || [regexp -nocase {fatal|error} $output]} {
            puts stderr "model_sndr: vvp at $amplitude dBFS failed: $output $message"
            exit 1
        }
        if {[catch {::dft::sndr [::model::read_bits $bits $count] $tone $first $last} value]} {
            puts stderr "model_sndr: $amplitude dBFS: $value"
            exit 1
        }
        dict set sndr $amplitude $value
    }
}

set peak -1e9
set peak_amplitude ""
dict for {amplitude value} $sndr {
    puts [format "model sndr at %d dBFS: %.2f dB" $amplitude $value]
    if {$value > $peak} {
        set peak $value
        set peak_amplitude $amplitude
    }
}
puts [format "record %d cycles after %d, tone at bin %d (%.1f Hz), band bins %d to %d, full scale %.2f V differential" \
    $count $settle $tone [expr {$tone * $sample_hz / $count}] $first $last $full_scale]
puts "peak at $peak_amplitude dBFS, on the model"
puts [format "peak_sndr_db = %.2f" $peak]
