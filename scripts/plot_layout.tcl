# a drawn cell and every cell under it to a small PNG through gnuplot
# usage: tclsh plot_layout.tcl CELL.mag IMAGE TITLE
lassign $argv top image title
if {![file readable $top]} {
    puts stderr "plot_layout: no layout at $top"
    exit 1
}

# layer groups drawn, bottom to top
set groups {
    well   {^nwell$}                       #f2e6a0
    diff   {diff$}                         #4caf50
    poly   {^poly$}                        #d32f2f
    metal1 {^metal1$}                      #1e5bd6
    metal2 {^metal2$}                      #b03ab0
    metal3 {^metal3$}                      #00a0a0
    metal4 {^metal4$}                      #e08a00
    metal5 {^metal5$}                      #6d4c41
    mim    {mim}                           #8e8e8e
    top    {^metal[67]$|^topmetal}         #404040
}

# rectangles of a .mag and of the cells it places, in microns
# a transform is {a b c d e f}: x' = a x + b y + c, y' = d x + e y + f
proc read_mag {path transform} {
    global rects folder
    if {![file readable $path]} {
        puts stderr "plot_layout: no layout at $path"
        exit 1
    }
    lassign $transform a b c d e f
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set layer ""
    set count 0
    set child ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^use (\S+) } $line -> child]} {
            continue
        }
        if {$child ne "" && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> ca cb cc cd ce cf]} {
            set inner [list [expr {$a * $ca + $b * $cd}] [expr {$a * $cb + $b * $ce}] \
                [expr {$a * $cc + $b * $cf + $c}] [expr {$d * $ca + $e * $cd}] \
                [expr {$d * $cb + $e * $ce}] [expr {$d * $cc + $e * $cf + $f}]]
            incr count [read_mag [file join $folder $child.mag] $inner]
            set child ""
            continue
        }
        if {$layer ne "labels" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set xa [expr {$a * $x1 + $b * $y1 + $c}]
            set ya [expr {$d * $x1 + $e * $y1 + $f}]
            set xb [expr {$a * $x2 + $b * $y2 + $c}]
            set yb [expr {$d * $x2 + $e * $y2 + $f}]
            lappend rects($layer) [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
                [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
            incr count
        }
    }
    return $count
}

# internal units of 5 nm under magscale 1 2
set folder [file dirname $top]
set total [read_mag $top {0.005 0 0 0 0.005 0}]
if {$total == 0} {
    puts stderr "plot_layout: no rectangles in $top"
    exit 1
}

set script [list \
    "set terminal pngcairo size 900,560 font ',9'" \
    "set output '$image'" \
    "set size ratio -1" \
    "set xlabel 'x (um)'" \
    "set ylabel 'y (um)'" \
    "set title \"[string map {\" '} $title]\" noenhanced" \
    "set key outside right" \
    "set style fill transparent solid 0.45 noborder"]
set plots {}
set data {}
foreach {name pattern color} $groups {
    set block {}
    foreach layer [array names rects] {
        if {[regexp $pattern $layer]} {
            foreach r $rects($layer) {
                lassign $r x1 y1 x2 y2
                lappend block "[expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]"
            }
        }
    }
    if {[llength $block]} {
        lappend plots "'-' using 1:2:3:4 with boxxyerror lc rgb '$color' title '$name'"
        lappend data [join $block \n]\ne
    }
}
lappend script "plot [join $plots {, }]"
set channel [open "|gnuplot" w]
puts $channel [join $script \n]
puts $channel [join $data \n]
close $channel
