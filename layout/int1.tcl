set out build/layout
addpath $out

# port order of cells/int1.spice
set ports {vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb dp dn cal calb
    gp gn outp outn cmfb vcmb mirp mirn ibias vdda vss}

# pin rectangles of a leaf, read from its own labels in internal units
proc leaf_pins {cell} {
    set channel [open build/layout/$cell.mag]
    set pins {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^[rf]label (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            lappend pins [list $name $layer $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    if {![llength $pins]} {
        error "int1: no pin labels in $cell"
    }
    return $pins
}

if {[catch {
    load int1sc
    select top cell
    lassign [box values] left bottom width height
    if {$left != 0 || $bottom != 0} {
        error "int1: int1sc does not start at the origin"
    }
    set joint [expr {round($width * 200)}]

    # ota1 abuts the right edge of int1sc, bottoms aligned
    load int1
    box 0 0 0 0
    getcell int1sc
    box ${width}um 0 ${width}um 0
    getcell ota1

    # every port of int1 labelled on its leaf pin, joint nets from int1sc
    set placed {}
    foreach {cell offset} [list int1sc 0 ota1 $joint] {
        foreach pin [leaf_pins $cell] {
            lassign $pin name layer x1 y1 x2 y2
            if {$name ni $ports || $name in $placed} {
                continue
            }
            box [expr {$x1 + $offset}]i ${y1}i [expr {$x2 + $offset}]i ${y2}i
            paint $layer
            label $name FreeSans 0.2u 0 0 0 c $layer
            port make [expr {[lsearch $ports $name] + 1}]
            lappend placed $name
        }
    }
    foreach name $ports {
        if {$name ni $placed} {
            error "int1: port $name found on no leaf"
        }
    }

    set root [pwd]
    cd $out
    save int1
    gds write int1
    cd $root
    puts "int1: int1sc $width um wide, ota1 placed at x = $width um"
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
