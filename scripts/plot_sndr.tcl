# model sndr against amplitude, one line per corner, from the command logs of a model_sndr run
# usage: tclsh plot_sndr.tcl RUN_FOLDER IMAGE TITLE
lassign $argv folder image title
set logs [lsort [glob -nocomplain -directory $folder */command.log]]
if {[llength $logs] == 0} {
    puts stderr "plot_sndr: no command.log under $folder"
    exit 1
}
set plots {}
foreach log $logs {
    set corner [file tail [file dirname $log]]
    set channel [open $log]
    set text [read $channel]
    close $channel
    set points [regexp -all -inline -line {^model sndr at (-?[0-9]+) dBFS: (-?[0-9.]+) dB$} $text]
    if {[llength $points] < 6} {
        puts stderr "plot_sndr: $log holds [expr {[llength $points] / 3}] amplitudes"
        exit 1
    }
    if {![regexp -line {^peak_sndr_db = (-?[0-9.]+)$} $text -> peak]} {
        puts stderr "plot_sndr: no peak_sndr_db line in $log"
        exit 1
    }
    set data [file join [file dirname $image] sndr_$corner.txt]
    set channel [open $data w]
    foreach {line amplitude sndr} $points {
        puts $channel "$amplitude $sndr"
    }
    close $channel
    lappend plots "'$data' using 1:2 with linespoints title '$corner, peak $peak dB'"
}
set script [join [list \
    "set terminal pngcairo size 640,400 font ',9' noenhanced" \
    "set output '$image'" \
    "set xrange \[-22:0\]" \
    "set yrange \[60:90\]" \
    "set xlabel 'input amplitude (dBFS, 1.5 V differential full scale)'" \
    "set ylabel 'SNDR in 23 Hz to 1 kHz (dB)'" \
    "set title \"[string map {\" '} $title]\" noenhanced" \
    "set arrow from -22, 74 to 0, 74 nohead dashtype 2" \
    "set label 'limit 74 dB' at -21, 72.5" \
    "set key bottom right" \
    "set grid" \
    "plot [join $plots {, }]"] \n]
set channel [open "|gnuplot" w]
puts $channel $script
close $channel
foreach log $logs {
    file delete [file join [file dirname $image] sndr_[file tail [file dirname $log]].txt]
}
