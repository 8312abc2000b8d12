# spectrum.txt (frequency in Hz, level in dBFS) to a small PNG through gnuplot
lassign $argv data image title
if {![file readable $data]} {
    puts stderr "plot_spectrum: no spectrum at $data"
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
    "set title '$title' noenhanced" \
    "set grid" \
    "plot '$data' using 1:2 with lines notitle"] \n]
set channel [open "|gnuplot" w]
puts $channel $script
close $channel
