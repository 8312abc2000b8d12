# trim transfer at the modulator input over the 64 codes, one line per sample, from a trim_search run
# usage: tclsh plot_trim.tcl RUN_FOLDER CORNER IMAGE TITLE
lassign $argv folder corner image title
set tables [lsort -dictionary [glob -nocomplain -directory $folder ${corner}_sample_*/trim_table.txt]]
if {[llength $tables] == 0} {
    puts stderr "plot_trim: no trim_table.txt of $corner under $folder"
    exit 1
}
set data [file rootname $image].txt
set channel [open $data w]
foreach table $tables {
    set source [open $table]
    set lines [split [string trim [read $source]] \n]
    close $source
    if {[llength $lines] != 64} {
        puts stderr "plot_trim: $table holds [llength $lines] codes"
        exit 1
    }
    foreach line $lines {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            puts stderr "plot_trim: $table has the line '$line'"
            exit 1
        }
        puts $channel $line
    }
    puts $channel "\n"
}
close $channel
set script [join [list \
    "set terminal pngcairo size 640,400 font ',9' noenhanced" \
    "set output '$image'" \
    "set xrange \[0:63\]" \
    "set xlabel 'trim code'" \
    "set ylabel 'offset at the modulator input (mV)'" \
    "set title \"[string map {\" '} $title]\" noenhanced" \
    "set key top left" \
    "set grid" \
    "plot '$data' using 1:2 with lines lc rgb '#3060a0' title '[llength $tables] mismatch samples'"] \n]
set channel [open "|gnuplot" w]
puts $channel $script
close $channel
file delete $data
