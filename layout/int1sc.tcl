drc off
file mkdir build/layout
cd build/layout
# generated device cells of an earlier run would be read back in place of new ones
foreach stale [glob -nocomplain *.mag] {
    if {$stale ne "ota1.mag"} {
        file delete $stale
    }
}
load int1sc -silent
box values 0 0 0 0

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from metal level low to level high, 1 = metal1, 6 = TopMetal1, 7 = TopMetal2
proc stack {x y low high} {
    set metal {0 m1 m2 m3 m4 m5 m6 m7}
    set pad {0 0.2 0.2 0.2 0.2 0.2 1.0 1.0}
    if {$low <= 5 && $high >= 6} {lset pad 5 0.4}
    for {set level $low} {$level <= $high} {incr level} {
        square [lindex $metal $level] $x $y [lindex $pad $level]
    }
    for {set level $low} {$level < $high} {incr level} {
        switch $level {
            5 {square via5 $x $y 0.31}
            6 {square via6 $x $y 0.95}
            default {square via$level $x $y 0.1}
        }
    }
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# device cells, one per parameter set
array set cellof {}
proc device {generator args} {
    global cellof
    set key "$generator $args"
    if {![info exists cellof($key)]} {
        set before [cellname list allcells]
        box values 0 0 0 0
        magic::gencell sg13g2::$generator scratch {*}$args
        select cell scratch
        delete
        foreach name [cellname list allcells] {
            if {[lsearch -exact $before $name] < 0} {set cellof($key) $name}
        }
    }
    return $cellof($key)
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

set ports {vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb dp dn cal calb
    gp gn outp outn cmfb vcmb vdda vss}

# switch rows, bottom to top: name kind w drain gate source
set rows {
    {
        {ntcmp n 2 topp p1e vcm} {ntcmn n 2 topn p1e vcm}
        {ntintp n 2 topp p2e gn} {ntintn n 2 topn p2e gp}
        {ptcmp p 6 topp p1eb vcm} {ptcmn p 6 topn p1eb vcm}
        {ptintp p 6 topp p2eb gn} {ptintn p 6 topn p2eb gp}
    }
    {
        {ninp n 2 vinp calb muxp} {ncalp n 2 vcm cal muxp} {nsmpp n 2 muxp p1 botp}
        {nrhp n 2 vrefp sp botp} {nrlp n 2 vrefn sn botp}
        {ninn n 2 vinn calb muxn} {ncaln n 2 vcm cal muxn} {nsmpn n 2 muxn p1 botn}
        {nrhn n 2 vrefn sp botn} {nrln n 2 vrefp sn botn}
        {pinp p 6 vinp cal muxp} {pcalp p 6 vcm calb muxp} {psmpp p 6 muxp p1b botp}
        {prhp p 6 vrefp spb botp} {prlp p 6 vrefn snb botp}
        {pinn p 6 vinn cal muxn} {pcaln p 6 vcm calb muxn} {psmpn p 6 muxn p1b botn}
        {prhn p 6 vrefn spb botn} {prln p 6 vrefp snb botn}
    }
    {
        {nap1 n 1 spb p2 nap} {nap2 n 1 nap dp vss} {nip n 1 sp spb vss}
        {nan1 n 1 snb p2 nan} {nan2 n 1 nan dn vss} {nin n 1 sn snb vss}
        {pap1 p 1 spb p2 vdda} {pap2 p 1 spb dp vdda} {pip p 2 sp spb vdda}
        {pan1 p 1 snb p2 vdda} {pan2 p 1 snb dn vdda} {pin p 2 sn snb vdda}
    }
    {
        {ncmapo n 1 outp p1 cmapl} {ncmapf n 1 cmapr p1 cmfb} {ncmapv n 1 vcm p2 cmapl}
        {ncmapb n 1 cmapr p2 vcmb} {ncmano n 1 outn p1 cmanl} {ncmanf n 1 cmanr p1 cmfb}
        {ncmanv n 1 vcm p2 cmanl} {ncmanb n 1 cmanr p2 vcmb}
        {pcmapo p 3 outp p1b cmapl} {pcmapf p 3 cmapr p1b cmfb} {pcmapv p 3 vcm p2b cmapl}
        {pcmapb p 3 cmapr p2b vcmb} {pcmano p 3 outn p1b cmanl} {pcmanf p 3 cmanr p1b cmfb}
        {pcmanv p 3 vcm p2b cmanl} {pcmanb p 3 cmanr p2b vcmb}
    }
    {
        {ncmbpo n 1 outp p2 cmbpl} {ncmbpf n 1 cmbpr p2 cmfb} {ncmbpv n 1 vcm p1 cmbpl}
        {ncmbpb n 1 cmbpr p1 vcmb} {ncmbno n 1 outn p2 cmbnl} {ncmbnf n 1 cmbnr p2 cmfb}
        {ncmbnv n 1 vcm p1 cmbnl} {ncmbnb n 1 cmbnr p1 vcmb}
        {pcmbpo p 3 outp p2b cmbpl} {pcmbpf p 3 cmbpr p2b cmfb} {pcmbpv p 3 vcm p1b cmbpl}
        {pcmbpb p 3 cmbpr p1b vcmb} {pcmbno p 3 outn p2b cmbnl} {pcmbnf p 3 cmbnr p2b cmfb}
        {pcmbnv p 3 vcm p1b cmbnl} {pcmbnb p 3 cmbnr p1b vcmb}
    }
}

# spines: west ones carry ports and decoded phases, east ones reach the array and the joint
set west {vinp vinn vrefp vrefn vcm cal calb dp dn p1 p1b p1e p1eb p2 p2b p2e p2eb sp spb sn snb}
set east {topp topn botp botn outp outn cmapl cmanl cmbpl cmbnl cmapr cmanr cmbpr cmbnr
    cmfb vcmb vdda vss}
set eastorder {topn botn outn cmanl cmbnl cmanr cmbnr cmfb vcmb vdda vss cmbpr cmapr cmbpl cmapl
    outp botp topp}
set pitch 0.7
array set spine {}

# the two halves of the differential network, most sensitive first, kept apart in every channel
set nhalf {gp topn outn botn cmanl cmbnl cmanr cmbnr muxn vinn}
set phalf {gn topp outp botp cmapl cmbpl cmapr cmbpr muxp vinp}
set sensitive {gp gn topp topn outp outn botp botn}

proc halves {nets} {
    global nhalf phalf sensitive
    set order {}
    foreach net $nhalf {if {$net in $nets} {lappend order $net}}
    foreach net [lsort $nets] {if {$net ni $nhalf && $net ni $phalf} {lappend order $net}}
    foreach net [lreverse $phalf] {if {$net in $nets} {lappend order $net}}
    set slots {}
    foreach net $order {
        if {$net in $sensitive && [llength $slots] && [lindex $slots end] ne "-"} {lappend slots -}
        lappend slots $net
        if {$net in $sensitive} {lappend slots -}
    }
    if {[lindex $slots end] eq "-"} {set slots [lrange $slots 0 end-1]}
    return $slots
}
set k 0
foreach net $west {set spine($net) [expr {0.6 + $k * $pitch}]; incr k}
set rowleft [expr {$spine(snb) + 1.6}]

# row geometry
set devpitch 2.2
set trackpitch 0.6
array set vias {}
array set tracky {}
array set reach {}
set ybase 2.6
set rowright 0
set rowindex 0
foreach row $rows {
    set items {ptap}
    foreach device $row {if {[lindex $device 1] eq "n"} {lappend items $device}}
    lappend items ptap gap ntap
    foreach device $row {if {[lindex $device 1] eq "p"} {lappend items $device}}
    lappend items ntap

    set sdnets {}
    set gatenets {}
    set top 0.6
    set bottom 0.6
    foreach item $items {
        if {[llength $item] == 1} {
            if {$item eq "ptap"} {lappend sdnets vss}
            if {$item eq "ntap"} {lappend sdnets vdda}
            continue
        }
        lassign $item name kind w drain gate source
        lappend sdnets $drain $source
        lappend gatenets $gate
        set extra [expr {$kind eq "p" ? 0.62 : 0.3}]
        set top [expr {max($top, $w / 2.0 + max($extra, 0.37))}]
        set bottom [expr {max($bottom, $w / 2.0 + $extra)}]
    }
    set sdnets [lsort -unique $sdnets]
    set gatenets [lsort -unique $gatenets]

    # sensitive tracks keep a free track to either side
    set t 0
    foreach net [halves $sdnets] {
        if {$net ne "-"} {set tracky($rowindex,sd,$net) [expr {$ybase + 0.3 + $t * $trackpitch}]}
        incr t
    }
    set yrow [expr {$ybase + $t * $trackpitch + 0.3 + $bottom}]
    set gatebase [expr {$yrow + $top + 0.4}]
    set t 0
    foreach net $gatenets {set tracky($rowindex,gate,$net) [expr {$gatebase + 0.15 + $t * $trackpitch}]; incr t}
    set ybase [expr {$gatebase + $t * $trackpitch + 0.5}]

    # place devices and taps
    set x $rowleft
    set wellleft {}
    set welltop [expr {$yrow + $top}]
    set wellbottom [expr {$yrow - $bottom}]
    foreach item $items {
        if {$item eq "gap"} {set x [expr {$x + 1.0}]; continue}
        if {$item eq "ptap" || $item eq "ntap"} {
            if {$item eq "ptap"} {
                set diffusion hvpsd; set contact hvpsc; set net vss
            } else {
                set diffusion hvnsd; set contact hvnsc; set net vdda
                if {$wellleft eq ""} {set wellleft [expr {$x - 1.185}]}
            }
            rect $diffusion [expr {$x - 0.3}] [expr {$yrow - 0.5}] [expr {$x + 0.3}] [expr {$yrow + 0.5}]
            rect $contact [expr {$x - 0.08}] [expr {$yrow - 0.35}] [expr {$x + 0.08}] [expr {$yrow + 0.35}]
            rect m1 [expr {$x - 0.15}] [expr {$yrow - 0.45}] [expr {$x + 0.15}] [expr {$yrow + 0.45}]
            set ytrack $tracky($rowindex,sd,$net)
            rect m2 [expr {$x - 0.1}] [expr {$ytrack - 0.15}] [expr {$x + 0.1}] [expr {$yrow + 0.15}]
            rect via1 [expr {$x - 0.1}] [expr {$yrow - 0.1}] [expr {$x + 0.1}] [expr {$yrow + 0.1}]
            lappend vias($rowindex,sd,$net) $x
            set x [expr {$x + $devpitch}]
            continue
        }
        lassign $item name kind w drain gate source
        set cell [device sg13_hv_${kind}mos w $w l 0.45 nf 1 botc 0]
        place $cell $x $yrow
        set half [expr {$w / 2.0 - 0.03}]
        foreach net [list $drain $source] side {-1 1} {
            set xs [expr {$x + $side * 0.415}]
            set ytrack $tracky($rowindex,sd,$net)
            rect m2 [expr {$xs - 0.1}] [expr {$ytrack - 0.15}] [expr {$xs + 0.1}] [expr {$yrow - $half + 0.1}]
            lappend vias($rowindex,sd,$net) $xs
        }
        set ytrack $tracky($rowindex,gate,$gate)
        rect m2 [expr {$x - 0.115}] [expr {$yrow + $w / 2.0 + 0.2}] [expr {$x + 0.115}] [expr {$ytrack + 0.15}]
        lappend vias($rowindex,gate,$gate) $x
        set x [expr {$x + $devpitch}]
    }
    rect nwell $wellleft $wellbottom [expr {$x - $devpitch + 1.185}] $welltop
    set rowright [expr {max($rowright, $x)}]
    incr rowindex
}
set switchtop $ybase

set x [expr {$rowright + 0.5}]
foreach net $eastorder {
    if {$net in $sensitive && $net ne [lindex $eastorder 0]} {set x [expr {$x + 1.5}]}
    set spine($net) $x
    set x [expr {$x + $pitch}]
    if {$net in $sensitive} {set x [expr {$x + 1.5}]}
}
set eastend [expr {$x + 0.3}]

# capacitor array: 9 x 9 units of 11.49 um, 7 x 7 inside a dummy ring
set unitpitch 13.29
set unithalf 6.345
set xarray [expr {$eastend + 6.0 + $unithalf}]
set yarray 22.7
proc ux {column} {global xarray unitpitch; expr {$xarray + ($column + 1) * $unitpitch}}
proc uy {row} {global yarray unitpitch; expr {$yarray + ($row + 1) * $unitpitch}}
set unit [device cap_cmim w 11.49 l 11.49]

# inner placement, top row first, cross-coupled so that cs1 and ci1 halves share centroids:
# N = ci1 on the p side (gn, outp), G = ci1 on the n side (gp, outn),
# S and T = cs1 p and n, a to d = cmfb units, D = dummy
set plan {
    {T D T D S D S}
    {D b T c S d D}
    {S S N a G T T}
    {G G G N N N N}
    {G G G G N N N}
    {N N N G G G G}
    {N N N G N G G}
}
array set topnet {N gn G gp S topp T topn a cmapr b cmanr c cmbpr d cmbnr D vss}
array set botnet {N outp G outn S botp T botn a cmapl b cmanl c cmbpl d cmbnl D vss}
array set kindat {}
for {set row -1} {$row <= 7} {incr row} {
    for {set column -1} {$column <= 7} {incr column} {
        if {$row < 0 || $row > 6 || $column < 0 || $column > 6} {
            set kindat($column,$row) D
        } else {
            set kindat($column,$row) [string index [join [lindex $plan [expr {6 - $row}]] ""] $column]
        }
        place $unit [ux $column] [uy $row]
    }
}

# dummy bottom plates: the ring is one metal5 frame, inner dummies bridge to it
set left [expr {[ux -1] - $unithalf}]
set right [expr {[ux 7] + $unithalf}]
set low [expr {[uy -1] - $unithalf}]
set high [expr {[uy 7] + $unithalf}]
rect m5 $left $low $right [expr {[uy -1] + $unithalf}]
rect m5 $left [expr {[uy 7] - $unithalf}] $right $high
rect m5 $left $low [expr {[ux -1] + $unithalf}] $high
rect m5 [expr {[ux 7] - $unithalf}] $low $right $high
for {set row 0} {$row <= 6} {incr row} {
    for {set column 0} {$column <= 6} {incr column} {
        if {$kindat($column,$row) ne "D"} continue
        set xc [ux $column]
        set yc [uy $row]
        if {$row == 6} {
            rect m5 [expr {$xc - $unithalf}] [expr {$yc + $unithalf}] [expr {$xc + $unithalf}] [expr {[uy 7] - $unithalf}]
        } elseif {$column == 0} {
            rect m5 [expr {[ux -1] + $unithalf}] [expr {$yc - $unithalf}] [expr {$xc - $unithalf}] [expr {$yc + $unithalf}]
        } else {
            rect m5 [expr {$xc + $unithalf}] [expr {$yc - $unithalf}] [expr {[ux 7] - $unithalf}] [expr {$yc + $unithalf}]
        }
    }
}

# bottom buses under the array on TopMetal1
set ybus(vss) 1.0
set ybus(gp) 5.0
set ybus(gn) 13.0
set xstack [expr {$right + 1.5}]
set xdrop [expr {$left - 2.0}]
set xexit [expr {$left - 0.9}]
set xjog(gp) [expr {$eastend + 0.5}]
set xjog(gn) [expr {$eastend + 1.5}]
rect m6 $left 0.0 [expr {$xstack + 1.0}] 2.0
foreach net {gp gn} {
    rect m6 [expr {$xjog($net) - 1.0}] [expr {$ybus($net) - 1.0}] [expr {$xstack + 1.0}] [expr {$ybus($net) + 1.0}]
}

proc root {node} {
    global parent
    while {$parent($node) ne $node} {set node $parent($node)}
    return $node
}

# cheapest links first, each kept only if it joins two groups not yet joined
proc spanning {edges} {
    global parent
    set kept {}
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge cost from to
        set a [root $from]
        set b [root $to]
        if {$a eq $b} continue
        set parent($a) $b
        lappend kept $edge
    }
    return $kept
}

# top plates on TopMetal2: vss in the middle slot, two nets in each outer slot
set k 0
foreach net {topp cmapr cmbpr cmbnr cmanr topn} {set ytop($net) [expr {137.25 + $k * 3.64}]; incr k}
array set lineright {}

# slot sides: of the strips that face across a column gap, both belong to one half
array set halfof {N p S p a p c p G n T n b n d n}
foreach part {lower upper} {
    for {set column 0} {$column <= 6} {incr column} {
        set kinds {}
        for {set row 0} {$row <= 6} {incr row} {
            set kind $kindat($column,$row)
            if {$kind eq "D" || ($part eq "lower") != ($kind in {N G})} continue
            if {$kind ni $kinds} {lappend kinds $kind}
        }
        set kindsof($column) $kinds
    }
    set best {}
    for {set choice 0} {$choice < 128} {incr choice} {
        set cost 0
        set previous ""
        for {set column 0} {$column <= 6} {incr column} {
            lassign $kindsof($column) first second
            if {($choice >> $column) & 1} {lassign [list $second $first] first second}
            if {$previous ne "" && $first ne "" && $halfof($previous) ne $halfof($first)} {incr cost}
            set previous $second
        }
        if {$best eq "" || $cost < $best} {set best $cost; set chosen $choice}
    }
    for {set column 0} {$column <= 6} {incr column} {
        lassign $kindsof($column) first second
        if {($chosen >> $column) & 1} {lassign [list $second $first] first second}
        if {$first ne ""} {set slotof($column,$first) -4.0}
        if {$second ne ""} {set slotof($column,$second) 4.0}
    }
}

for {set column -1} {$column <= 7} {incr column} {
    set xc [ux $column]
    rect m7 [expr {$xc - 1.0}] 0.0 [expr {$xc + 1.0}] [expr {[uy 7] + 1.0}]
    set upper {}
    for {set row -1} {$row <= 7} {incr row} {
        set kind $kindat($column,$row)
        if {$kind eq "D"} {
            square via6 $xc [uy $row] 0.95
        } elseif {$kind ni {N G}} {
            lappend upper $kind $row
        }
    }
    square via6 $xc $ybus(vss) 0.95
    set kinds {}
    foreach {kd r} $upper {if {[lsearch $kinds $kd] < 0} {lappend kinds $kd}}
    foreach kind $kinds {
        set unitrows {}
        foreach {kd r} $upper {if {$kd eq $kind} {lappend unitrows $r}}
        set net $topnet($kind)
        set xs [expr {$xc + $slotof($column,$kind)}]
        rect m7 [expr {$xs - 1.0}] [expr {[uy [lindex $unitrows 0]] - 1.0}] [expr {$xs + 1.0}] [expr {$ytop($net) + 1.0}]
        square via6 $xs $ytop($net) 0.95
        foreach r $unitrows {square via6 $xs [uy $r] 0.95}
        if {![info exists lineright($net)] || $lineright($net) < $xs + 1.0} {set lineright($net) [expr {$xs + 1.0}]}
    }
}
# ci1 top plates: neighbours of one net joined on short TopMetal2 bridges, the groups
# reach their bus by the strips that pass over the fewest foreign plates. TopMetal1
# must keep clear of the mim edge, so only neighbours whose slots face get a bridge
# across a column gap
proc over {kind column row} {
    global kindat topnet
    set other $kindat($column,$row)
    if {$other eq "D"} {return 0.3}
    if {$topnet($other) eq $topnet($kind)} {return 0.0}
    return 1.0
}

foreach kind {N G} {
    set net $topnet($kind)
    array unset parent
    set parent(bus) bus
    set units {}
    for {set row 0} {$row <= 6} {incr row} {
        for {set column 0} {$column <= 6} {incr column} {
            if {$kindat($column,$row) ne $kind} continue
            lappend units [list $column $row]
            set parent($column,$row) $column,$row
        }
    }
    set edges {}
    foreach unit $units {
        lassign $unit column row
        set cost [expr {0.3 + 0.05 * $row}]
        for {set r 0} {$r < $row} {incr r} {set cost [expr {$cost + [over $kind $column $r]}]}
        lappend edges [list $cost bus $column,$row $column]
        foreach other $units {
            lassign $other c2 r2
            if {$r2 == $row && $c2 == $column + 1 && $slotof($column,$kind) > 0 && $slotof($c2,$kind) < 0} {
                lappend edges [list 0.0 $column,$row $c2,$r2 row]
            }
            if {$c2 == $column && $r2 > $row} {
                set cost [expr {$r2 == $row + 1 ? 0.0 : 0.15}]
                for {set r [expr {$row + 1}]} {$r < $r2} {incr r} {set cost [expr {$cost + [over $kind $column $r]}]}
                lappend edges [list $cost $column,$row $c2,$r2 column]
            }
        }
    }
    foreach edge [spanning $edges] {
        lassign $edge cost from to direction
        lassign [split $to ,] c2 r2
        if {$from eq "bus"} {
            set xs [expr {[ux $c2] + $slotof($c2,$kind)}]
            rect m7 [expr {$xs - 1.0}] [expr {$ybus($net) - 1.0}] [expr {$xs + 1.0}] [expr {[uy $r2] + 1.0}]
            square via6 $xs $ybus($net) 0.95
            square via6 $xs [uy $r2] 0.95
            continue
        }
        lassign [split $from ,] c1 r1
        if {$direction eq "row"} {
            set x1 [expr {[ux $c1] + $slotof($c1,$kind)}]
            set x2 [expr {[ux $c2] + $slotof($c2,$kind)}]
            rect m7 [expr {$x1 - 1.0}] [expr {[uy $r1] - 1.0}] [expr {$x2 + 1.0}] [expr {[uy $r1] + 1.0}]
            square via6 $x1 [uy $r1] 0.95
            square via6 $x2 [uy $r1] 0.95
        } else {
            set xs [expr {[ux $c1] + $slotof($c1,$kind)}]
            rect m7 [expr {$xs - 1.0}] [expr {[uy $r1] - 1.0}] [expr {$xs + 1.0}] [expr {[uy $r2] + 1.0}]
            square via6 $xs [uy $r1] 0.95
            square via6 $xs [uy $r2] 0.95
        }
    }
}

foreach net {topp topn cmapr cmanr cmbpr cmbnr} {
    rect m6 [expr {$spine($net) - 1.0}] [expr {$ytop($net) - 1.0}] $lineright($net) [expr {$ytop($net) + 1.0}]
    stack $spine($net) $ytop($net) 4 6
    lappend spineat($net) $ytop($net)
}

# ring bottom plates to vss through a tab onto the bus
set xtab [expr {[ux -1] - 3.0}]
rect m5 [expr {$xtab - 1.0}] 0.5 [expr {$xtab + 1.0}] $low
stack $xtab $ybus(vss) 5 6

# bottom plates: neighbours of one net share their metal5, the groups join by the links
# that pass under the fewest foreign plates, metal4 along a row and metal3 along a column
set xcollect(outp) [expr {$right + 1.0}]
set xcollect(outn) [expr {$right + 2.5}]
set pinat(outp) 26.5
set pinat(outn) 30.5

proc under {net column row} {
    global kindat botnet
    set kind $kindat($column,$row)
    if {$kind eq "D"} {return 0.3}
    if {$botnet($kind) eq $net} {return 0.0}
    return 1.0
}

set botnets {}
for {set row 0} {$row <= 6} {incr row} {
    for {set column 0} {$column <= 6} {incr column} {
        set kind $kindat($column,$row)
        if {$kind eq "D"} continue
        lappend unitsof($botnet($kind)) [list $column $row]
        if {$botnet($kind) ni $botnets} {lappend botnets $botnet($kind)}
    }
}
array set rowlinks {}
set columnlinks {}
foreach net $botnets {
    array unset parent
    set edges {}
    set parent(west) west
    if {[info exists xcollect($net)]} {set parent(east) east}
    foreach unit $unitsof($net) {
        lassign $unit column row
        set parent($column,$row) $column,$row
        set cost 0.3
        for {set c 0} {$c < $column} {incr c} {set cost [expr {$cost + [under $net $c $row]}]}
        lappend edges [list $cost west $column,$row row]
        if {[info exists xcollect($net)]} {
            set cost [expr {0.3 + abs([uy $row] - $pinat($net)) / $unitpitch * 0.5}]
            for {set c [expr {$column + 1}]} {$c <= 6} {incr c} {set cost [expr {$cost + [under $net $c $row]}]}
            lappend edges [list $cost $column,$row east row]
        }
        foreach other $unitsof($net) {
            lassign $other c2 r2
            if {$r2 == $row && $c2 > $column} {
                set cost [expr {$c2 == $column + 1 ? 0.0 : 0.05}]
                for {set c [expr {$column + 1}]} {$c < $c2} {incr c} {set cost [expr {$cost + [under $net $c $row]}]}
                lappend edges [list $cost $column,$row $c2,$r2 row]
            }
            if {$c2 == $column && $r2 > $row} {
                set cost [expr {$r2 == $row + 1 ? 0.0 : 0.15}]
                for {set r [expr {$row + 1}]} {$r < $r2} {incr r} {set cost [expr {$cost + [under $net $column $r]}]}
                lappend edges [list $cost $column,$row $c2,$r2 column]
            }
        }
    }
    foreach edge [spanning $edges] {
        lassign $edge cost from to direction
        if {$from eq "west"} {
            lassign [split $to ,] column row
            lappend rowlinks($row) [list $net $xexit [ux $column] west]
        } elseif {$to eq "east"} {
            lassign [split $from ,] column row
            lappend rowlinks($row) [list $net [ux $column] $xcollect($net) east]
        } else {
            lassign [split $from ,] c1 r1
            lassign [split $to ,] c2 r2
            set gap [expr {$cost == 0.0}]
            if {$gap && $direction eq "row"} {
                rect m5 [expr {[ux $c1] + $unithalf}] [expr {[uy $r1] - $unithalf}] [expr {[ux $c2] - $unithalf}] [expr {[uy $r1] + $unithalf}]
            } elseif {$gap} {
                rect m5 [expr {[ux $c1] - $unithalf}] [expr {[uy $r1] + $unithalf}] [expr {[ux $c1] + $unithalf}] [expr {[uy $r2] - $unithalf}]
            } elseif {$direction eq "row"} {
                lappend rowlinks($r1) [list $net [ux $c1] [ux $c2] unit]
            } else {
                lappend columnlinks [list $net $c1 $r1 $r2]
            }
        }
    }
}

# row links: one track per net and row, the two halves at opposite ends of the row
array set collecttop {}
foreach row [array names rowlinks] {
    set nets {}
    foreach link $rowlinks($row) {lappend nets [lindex $link 0]}
    set nets [lsearch -all -inline -not [halves [lsort -unique $nets]] -]
    foreach link $rowlinks($row) {
        lassign $link net x1 x2 end
        set k [lsearch $nets $net]
        set y [expr {[uy $row] + ($k - ([llength $nets] - 1) / 2.0) * 2.0}]
        rect m4 [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.15}]
        if {$end eq "west"} {
            stack $xexit $y 4 5
            rect m5 [expr {$spine($net) - 0.15}] [expr {$y - 0.15}] $xexit [expr {$y + 0.15}]
            stack $spine($net) $y 4 5
            lappend spineat($net) $y
            stack $x2 $y 4 5
        } elseif {$end eq "east"} {
            stack $x1 $y 4 5
            stack $x2 $y 3 4
            if {![info exists collecttop($net)] || $collecttop($net) < $y} {set collecttop($net) $y}
        } else {
            stack $x1 $y 4 5
            stack $x2 $y 4 5
        }
    }
}

# column links on metal3, clear of the row tracks
array set columnused {}
set linkxs {}
foreach link $columnlinks {
    lassign $link net column r1 r2
    if {![info exists columnused($column)]} {set columnused($column) 0}
    set x [expr {[ux $column] + 2.0 + $columnused($column)}]
    incr columnused($column)
    set y1 [expr {[uy $r1] + 4.6}]
    set y2 [expr {[uy $r2] + 4.6}]
    rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    stack $x $y1 3 5
    stack $x $y2 3 5
    lappend linkxs [list $x $y1 $y2]
}

# joint pins on the right edge
set width [expr {ceil(($xstack + 4.5) * 2) / 2.0}]
foreach net {outp outn} {
    rect m3 [expr {$xcollect($net) - 0.15}] [expr {$pinat($net) - 0.15}] [expr {$xcollect($net) + 0.15}] [expr {$collecttop($net) + 0.15}]
    stack $xcollect($net) $pinat($net) 2 3
    rect m2 [expr {$xcollect($net) - 0.15}] [expr {$pinat($net) - 0.5}] $width [expr {$pinat($net) + 0.5}]
}
foreach net {gp gn} ypin {10.5 14.5} {
    stack $xstack $ybus($net) 2 6
    rect m2 [expr {$xstack - 0.5}] [expr {min($ybus($net), $ypin) - 0.5}] [expr {$xstack + 0.5}] [expr {max($ybus($net), $ypin) + 0.5}]
    rect m2 [expr {$xstack - 0.5}] [expr {$ypin - 0.5}] $width [expr {$ypin + 0.5}]
    # the bus drops to its channel track through a metal4 jog clear of every spine
    stack $xjog($net) $ybus($net) 4 6
    set ytrack $tracky(0,sd,$net)
    rect m4 [expr {$xjog($net) - 0.15}] [expr {$ytrack - 0.15}] [expr {$xjog($net) + 0.15}] [expr {$ybus($net) + 0.15}]
    stack $xjog($net) $ytrack 3 4
    set reach(0,sd,$net) $xjog($net)
}
stack $xstack $ybus(vss) 2 6
rect m2 0.0 0.0 $width 2.0
foreach net {cmfb vcmb vdda} ypin {42.5 46.5 58.0} {
    rect m5 [expr {$spine($net) - 0.15}] [expr {$ypin - 0.15}] $xdrop [expr {$ypin + 0.15}]
    stack $spine($net) $ypin 4 5
    stack $xdrop $ypin 2 5
    set half [expr {$net eq "vdda" ? 1.0 : 0.5}]
    rect m2 [expr {$xdrop - 0.15}] [expr {$ypin - $half}] $width [expr {$ypin + $half}]
    lappend spineat($net) $ypin
}
# shield the common-mode lines under the array from the output plates, tied to the ring
rect m3 [expr {$xdrop + 0.6}] 41.6 [expr {$right + 0.5}] 47.4
foreach link $linkxs {
    lassign $link x y1 y2
    if {$y1 < 47.4 && $y2 > 41.6} {
        box values [um [expr {$x - 0.5}]] [um 41.6] [um [expr {$x + 0.5}]] [um 47.4]
        erase m3
        rect m3 [expr {$x - 0.15}] 41.6 [expr {$x + 0.15}] 47.4
        # the two sides of the notch stay joined on metal2, between the cmfb and vcmb lines
        stack [expr {$x - 1.0}] 44.5 2 3
        stack [expr {$x + 1.0}] 44.5 2 3
        rect m2 [expr {$x - 1.0}] 44.35 [expr {$x + 1.0}] 44.65
    }
}
rect m5 [expr {$left - 1.2}] 44.3 [expr {$left + 0.1}] 44.7
stack [expr {$left - 1.0}] 44.5 3 5
stack [ux 7] 47.0 3 5

stack $spine(vss) 1.0 2 4
lappend spineat(vss) 1.0

# channel tracks and spines
set height [expr {$ytop(topn) + 1.0}]
array set spinelow {}
array set spinehigh {}
foreach key [array names tracky] {
    lassign [split $key ,] rowindex channel net
    set y $tracky($key)
    set xs $vias($key)
    foreach x $xs {stack $x $y 2 3}
    if {[info exists reach($key)]} {lappend xs $reach($key)}
    if {[info exists spine($net)]} {
        lappend xs $spine($net)
        stack $spine($net) $y 3 4
        lappend spineat($net) $y
    }
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}
foreach net [concat $west $east] {
    set ys [lsort -real $spineat($net)]
    set ylow [lindex $ys 0]
    set yhigh [lindex $ys end]
    set index [lsearch $ports $net]
    if {$index >= 0 && [lsearch $west $net] >= 0} {set yhigh [expr {$height - 0.15}]}
    rect m4 [expr {$spine($net) - 0.15}] [expr {$ylow - 0.15}] [expr {$spine($net) + 0.15}] [expr {$yhigh + 0.15}]
    if {$index >= 0 && [lsearch $west $net] >= 0} {
        pin $net [expr {$index + 1}] m4 [expr {$spine($net) - 0.15}] [expr {$height - 0.5}] [expr {$spine($net) + 0.15}] $height
    }
}

foreach net {vss gp gn outp outn cmfb vcmb vdda} y1 {0.0 10.0 14.0 26.0 30.0 42.0 46.0 57.0} y2 {2.0 11.0 15.0 27.0 31.0 43.0 47.0 59.0} {
    pin $net [expr {[lsearch $ports $net] + 1}] m2 [expr {$width - 1.0}] $y1 $width $y2
}

select top cell
puts "int1sc bbox [box values] width $width height $height"
writeall force
gds write int1sc
quit -noprompt
