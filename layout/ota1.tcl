set root [pwd]
set out build/layout
file mkdir $out

set pitch 0.5
set devx 9.0
set segment_gap 0.4

# left edge pins: net, bottom, top, port index
set pins {
    {inp 10.0 11.0 1} {inn 14.0 15.0 2} {outp 26.0 27.0 3} {outn 30.0 31.0 4}
    {cmfb 42.0 43.0 5} {vcmb 46.0 47.0 9} {vdda 57.0 59.0 10} {vss 0.0 2.0 11}
}
set top_ports {{mirp 6} {mirn 7} {ibias 8}}

# pin nets rise in a channel by the left edge, signal trunks kept apart by quiet ones
set channel {vss outp vdda outn cmfb inp vcmb inn}
set inner {mirp mirn pdp pdn tail nbl ibias}
set signals {outp outn inp inn mirp mirn pdp pdn}
set i 0
foreach net $channel {
    set trunk_x($net) [expr {3.4 + 0.6 * $i}]
    incr i
}
foreach net [concat $channel $inner] {
    set trunk_y($net) {}
}

# strips from bottom to top: kind, rail below, segments
# a segment is name, finger w, l, fingers, net per contact, net per gate
# the input pair sits in its own well tied to its source
set strips {
    {nmos ptap {
        {dbl0 2.95 8 1 {vss vss} {vss}}
        {blp 2.95 8 1 {mirp vss} {nbl}}
        {bdio 1.2 8 1 {vss nbl} {nbl}}
        {bln 2.95 8 1 {vss mirn} {nbl}}
        {fpn 0.5 8 2 {outp vss outn} {cmfb cmfb}}
        {dbl1 0.5 8 1 {vss vss} {vss}}
    }}
    {nmos {} {
        {drep0 1.05 8 1 {vss vss} {vss}}
        {rep 1.05 8 4 {vss vcmb vss vcmb vss} {vcmb vcmb vcmb vcmb}}
        {drep1 1.05 8 1 {vss vss} {vss}}
    }}
    {nmos ptap {
        {dmir0 0.6 2 1 {vss vss} {vss}}
        {dpn 0.6 2 6 {mirp vss mirn vss mirp vss mirn} {mirp mirn mirn mirp mirp mirn}}
        {cpn 0.9 2 2 {pdp vss pdn} {mirn mirp}}
        {dmir1 0.9 2 1 {vss vss} {vss}}
        {gap 2.0}
        {dout0 1.4 4 1 {vss vss} {vss}}
        {npn 1.4 4 2 {outp vss outn} {mirp mirn}}
        {dout1 1.4 4 1 {vss vss} {vss}}
    }}
    {pmos nwell {
        {well tail}
        {din0 8 1.25 1 {tail tail} {tail}}
        {pair 8 1.25 8 {tail mirp tail mirn tail mirn tail mirp tail} {inp inp inn inn inn inn inp inp}}
        {din1 8 1.25 1 {tail tail} {tail}}
        {well tail}
        {gap 3.6}
        {dpu0 1 2 1 {vdda vdda} {vdda}}
        {pup 1 2 4 {outp vdda pdp vdda outp} {pdp pdp pdp pdp}}
        {pun 1 2 4 {outn vdda pdn vdda outn} {pdn pdn pdn pdn}}
        {dpu1 1 2 1 {vdda vdda} {vdda}}
    }}
    {pmos ntap {
        {dbias0 2 4 1 {vdda vdda} {vdda}}
        {tail 2 4 8 {ibias vdda tail vdda tail vdda tail vdda tail} {ibias ibias ibias ibias ibias ibias ibias ibias}}
        {ref 2 4 2 {nbl vdda vcmb} {ibias ibias}}
        {dbias1 2 4 1 {vdda vdda} {vdda}}
    }}
}

# device segments
proc segment {name kind w l nf} {
    load ota1_$name
    set params [dict merge [sg13g2::sg13_hv_${kind}_defaults] [dict create \
        w $w l $l nf $nf guard 0 topc 0 botc 1 gate_ring 0 conn_gates 0 doports 1]]
    sg13g2::sg13_hv_${kind}_draw $params
    if {$nf == 1} {
        set labels {D S G}
    } else {
        set labels {D0 S1 G0}
    }
    findlabel [lindex $labels 0]
    set x0 [lindex [box values] 0]
    findlabel [lindex $labels 1]
    set step [expr {[lindex [box values] 0] - $x0}]
    findlabel [lindex $labels 2]
    set gate_y [lindex [box values] 1]
    select top cell
    set bbox [box values]
    erase labels
    return [dict create x0 $x0 step $step gate_y $gate_y bbox $bbox]
}

proc track_slot {y} {
    global pins
    foreach pin $pins {
        set center [expr {([lindex $pin 1] + [lindex $pin 2]) / 2.0}]
        if {abs($y - $center) < 0.55} {
            return 0
        }
    }
    return 1
}

proc allocate {y count} {
    global pitch
    set slots {}
    while {[llength $slots] < $count} {
        if {[track_slot $y]} {
            lappend slots $y
        }
        set y [expr {$y + $pitch}]
    }
    return $slots
}

proc unique {nets} {
    set result {}
    foreach net $nets {
        if {$net ni $result} {
            lappend result $net
        }
    }
    return $result
}

# every signal track lies between two vss shields, so that both halves couple alike
proc order {nets} {
    global signals
    set loud {}
    set quiet {}
    foreach net $nets {
        if {$net in $signals} {
            lappend loud [list [lsearch $signals $net] $net]
        } else {
            lappend quiet $net
        }
    }
    set result $quiet
    foreach entry [lsort -integer -index 0 $loud] {
        lappend result shield [lindex $entry 1]
    }
    if {[llength $loud] > 0} {
        lappend result shield
    }
    return $result
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {level x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via${level}_draw
    units microns
}

proc stack {x y levels} {
    foreach level $levels {
        via $level $x $y
    }
    foreach layer {m2 m3} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc tap {kind x1 x2 y} {
    box values $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    if {$kind eq "ptap"} {
        sg13g2::hvsubconn_draw
    } else {
        paint hvnsc
        box grow c 0.07
        paint hvnsd
        box values [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
        paint m1
    }
}

# a failure must end magic with an error, not at its prompt
if {[catch {
    # draw every segment in its own cell
    set geometry [dict create]
    foreach strip $strips {
        lassign $strip kind rail segments
        foreach seg $segments {
            if {[lindex $seg 0] in {gap well}} continue
            lassign $seg name w l nf
            dict set geometry $name [segment $name $kind $w $l $nf]
        }
    }

    load ota1_draft

    # vertical plan
    set rail_y {}
    set y 1.0
    lappend rail_y [list ptap $y]
    set y [expr {$y + 1.8}]
    set plan {}
    set nwell_bottom 0
    foreach strip $strips {
        lassign $strip kind rail segments
        if {$rail ne "" && $y > 3.0} {
            if {$rail eq "nwell"} {
                set nwell_bottom [expr {$y - 0.5}]
                set y [expr {$y + 0.6}]
            } else {
                set y [expr {$y + 0.4}]
                lappend rail_y [list $rail $y]
                set y [expr {$y + 1.4}]
            }
        }
        set above {}
        set below {}
        set low 0
        set high 0
        foreach seg $segments {
            if {[lindex $seg 0] eq "gap"} continue
            if {[lindex $seg 0] eq "well"} {
                lappend above [lindex $seg 1]
                continue
            }
            lassign $seg name w l nf contacts gates
            lappend above {*}$contacts
            lappend below {*}$gates
            set bbox [dict get $geometry $name bbox]
            set low [expr {min($low, [lindex $bbox 1])}]
            set high [expr {max($high, [lindex $bbox 3])}]
        }
        set above [order [unique $above]]
        set below [order [unique $below]]
        set below_y [allocate $y [llength $below]]
        set center [expr {[lindex $below_y end] + 0.6 - $low}]
        set above_y [allocate [expr {$center + $high + 0.6}] [llength $above]]
        lappend plan [list $center $below $below_y $above $above_y $low $high]
        set y [expr {[lindex $above_y end] + 0.9}]
    }
    set y [expr {$y + 0.2}]
    lappend rail_y [list ntap $y]
    set top [expr {max(60.0, $y + 1.2)}]

    # place segments and wire them to their tracks
    set right 0
    set well_x {}
    set tracks {}
    foreach strip $strips row $plan {
        lassign $strip kind rail segments
        lassign $row center below below_y above above_y low high
        set cursor $devx
        set reach [dict create]
        foreach seg $segments {
            if {[lindex $seg 0] eq "gap"} {
                set cursor [expr {$cursor + [lindex $seg 1]}]
                continue
            }
            if {[lindex $seg 0] eq "well"} {
                set net [lindex $seg 1]
                set x [expr {$cursor + 0.4}]
                box values [expr {$x - 0.15}] [expr {$center - 1.0}] [expr {$x + 0.15}] [expr {$center + 1.0}]
                paint hvnsc
                box grow c 0.07
                paint hvnsd
                rect m1 [expr {$x - 0.15}] [expr {$center - 1.05}] [expr {$x + 0.15}] [expr {$center + 1.05}]
                via 1 $x $center
                set ty [lindex $above_y [lsearch $above $net]]
                rect m2 [expr {$x - 0.1}] $center [expr {$x + 0.1}] $ty
                via 2 $x $ty
                dict lappend reach $net,above $x
                lappend well_x $x
                set well_row [list $center $low $high]
                set cursor [expr {$x + 0.4 + $segment_gap}]
                continue
            }
            lassign $seg name w l nf contacts gates
            set g [dict get $geometry $name]
            set bbox [dict get $g bbox]
            set origin [expr {$cursor - [lindex $bbox 0]}]
            box values 0 0 0 0
            getcell ota1_$name child 0 0 parent $origin $center
            set cursor [expr {$origin + [lindex $bbox 2] + $segment_gap}]

            set x0 [expr {$origin + [dict get $g x0]}]
            set step [dict get $g step]
            set k 0
            foreach net $contacts {
                set x [expr {$x0 + $k * $step}]
                set ty [lindex $above_y [lsearch $above $net]]
                rect m2 [expr {$x - 0.1}] $center [expr {$x + 0.1}] $ty
                via 2 $x $ty
                dict lappend reach $net,above $x
                incr k
            }
            set gy [expr {$center + [dict get $g gate_y]}]
            set k 0
            foreach net $gates {
                set x [expr {$x0 + ($k + 0.5) * $step}]
                set ty [lindex $below_y [lsearch $below $net]]
                rect m2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $gy
                via 2 $x $ty
                dict lappend reach $net,below $x
                incr k
            }
        }
        set right [expr {max($right, $cursor)}]

        foreach side {above below} nets [list $above $below] ys [list $above_y $below_y] {
            foreach net $nets ty $ys {
                if {$net eq "shield"} {
                    lappend tracks [list vss $ty [list $devx $cursor]]
                } else {
                    lappend tracks [list $net $ty [dict get $reach $net,$side]]
                }
            }
        }
    }

    # inner trunks near the middle of their terminals, at least 2 um apart
    set spots {}
    foreach net $inner {
        set xs {}
        foreach track $tracks {
            if {[lindex $track 0] eq $net} {
                lappend xs {*}[lindex $track 2]
            }
        }
        set sum 0.0
        foreach x $xs {
            set sum [expr {$sum + $x}]
        }
        lappend spots [list $net [expr {0.1 * round(10.0 * $sum / [llength $xs])}]]
    }
    set last -100
    foreach spot [lsort -real -index 1 $spots] {
        lassign $spot net x
        set x [expr {max($x, $last + 2.0)}]
        set trunk_x($net) $x
        set last $x
    }

    # tracks
    foreach track $tracks {
        lassign $track net ty xs
        set x1 [tcl::mathfunc::min $trunk_x($net) {*}$xs]
        set x2 [tcl::mathfunc::max $trunk_x($net) {*}$xs]
        rect m3 [expr {$x1 - 0.1}] [expr {$ty - 0.1}] [expr {$x2 + 0.1}] [expr {$ty + 0.1}]
        via 3 $trunk_x($net) $ty
        lappend trunk_y($net) $ty
    }
    set right [expr {$right + 0.6}]

    # substrate and well ties
    foreach entry $rail_y {
        lassign $entry kind ry
        set net [expr {$kind eq "ptap" ? "vss" : "vdda"}]
        tap $kind [expr {$devx + 0.5}] [expr {$right - 0.5}] $ry
        if {$ry > 2.0} {
            rect m1 [expr {$trunk_x($net) - 0.15}] [expr {$ry - 0.15}] [expr {$devx + 1.0}] [expr {$ry + 0.15}]
            stack $trunk_x($net) $ry {1 2 3}
            lappend trunk_y($net) $ry
        }
    }
    lassign $well_row center low high
    set well_right [expr {[lindex $well_x end] + 0.9}]
    set well_top [expr {$center + $high + 0.2}]
    rect nwell [expr {[lindex $well_x 0] - 0.9}] [expr {$center + $low - 0.2}] $well_right $well_top
    rect nwell [expr {$well_right + 2.0}] $nwell_bottom [expr {$right + 0.2}] $top
    rect nwell [expr {$devx - 0.8}] [expr {$well_top + 2.0}] [expr {$right + 0.2}] $top

    # bottom vss bus over the substrate tie
    rect m2 0 0 $right 2.0
    for {set x [expr {$devx + 1.0}]} {$x < $right - 1.0} {set x [expr {$x + 4.0}]} {
        via 1 $x 1.0
    }

    # left edge pins
    foreach pin $pins {
        lassign $pin net y1 y2 index
        set ym [expr {($y1 + $y2) / 2.0}]
        if {$net ne "vss"} {
            rect m2 0 $y1 [expr {$trunk_x($net) + 0.2}] $y2
        }
        stack $trunk_x($net) $ym {2 3}
        lappend trunk_y($net) $ym
        box values 0 $y1 1.0 $y2
        label $net c metal2
        select area label
        port make $index
    }

    # ports at the top edge
    foreach port $top_ports {
        lassign $port net index
        lappend trunk_y($net) $top
        set x $trunk_x($net)
        box values [expr {$x - 0.1}] [expr {$top - 0.4}] [expr {$x + 0.1}] $top
        label $net c metal4
        select area label
        port make $index
    }

    # vertical trunks
    foreach net [concat $channel $inner] {
        set ys $trunk_y($net)
        set x $trunk_x($net)
        rect m4 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] \
            [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
        if {$net in {tail nbl pdp pdn}} {
            set ym [tcl::mathfunc::min {*}$ys]
            box values [expr {$x - 0.1}] [expr {$ym - 0.1}] [expr {$x + 0.1}] [expr {$ym + 0.1}]
            label $net c metal4
        }
    }

    # flatten, check and write
    flatten ota1
    load ota1
    select top cell
    set bbox [box values]
    puts "ota1 bbox $bbox"
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "ota1 magic drc errors: $errors"
    if {$errors != 0} {
        puts [drc listall why]
    }
    cd $out
    save ota1
    gds write ota1
    cd $root

    if {$errors != 0 || [lindex $bbox 0] != 0 || [lindex $bbox 1] != 0} {
        error "drc errors or bounding box off the origin"
    }
} message]} {
    puts stderr "ota1: $message"
    exit 1
}
quit -noprompt
