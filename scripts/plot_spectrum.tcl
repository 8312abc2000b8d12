# spectrum.txt (frequency in Hz, level in dBFS) to a small PNG through gnuplot
# usage: tclsh plot_spectrum.tcl SPECTRUM POST_LOG IMAGE TITLE
# The SNDR printed by the bench's post script (sndr_db = ...) goes into the plot's key.
lassign $argv data log image title
if {![file readable $data]} {
    puts stderr "plot_spectrum: no spectrum at $data"
    exit 1
}
if {![file readable $log]} {
    puts stderr "plot_spectrum: no post log at $log"
    exit 1
}
set channel [open $log]
set text [read $channel]
close $channel
if {![regexp -line {^sndr_db = (-?[0-9.]+)$} $text -> sndr]} {
    puts stderr "plot_spectrum: no sndr_db line in $log"
    exit 1
}
set script [join [list \
    "set terminal pngcairo size 640,400 font ',9'" \
    "set output '$image'" \
    "set logscale x" \
    "set xrange \[10:128000\]" \
    "set yrange \[-160:0\]" \
    "set xlabel 'frequency (Hz)'" \
    "set ylabel 'level (dBFS per bin, Hann)'" \
    "set title \"[string map {\" '} $title]\" noenhanced" \
    "set arrow from 1000, graph 0 to 1000, graph 1 nohead dashtype 2" \
    "set label 'band edge 1 kHz' at 1100, -150" \
    "set grid" \
    "plot '$data' using 1:2 with lines title 'SNDR $sndr dB in band'"] \n]
set channel [open "|gnuplot" w]
puts $channel $script
close $channel
