# Drawing helpers of the Magic layout scripts

proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

# Move an instance so its origin lands on x, y
proc place {name x y} {
    select clear
    select cell $name
    set b [box values]
    set dx [snapped [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 400.0}]]
    set dy [snapped [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 400.0}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

proc guard_half {name} {
    set box [cellname list property [instance list celldef $name] FIXED_BBOX]
    return [list [expr {[lindex $box 2] / 200.0}] [expr {[lindex $box 3] / 200.0}]]
}

# Order a channel's tracks from its spans {net x1 x2}: the nets of ORDER first, each on
# its own track, then the rest packed left to right where they leave 1 um free
proc pack_tracks {mine order} {
    set tracks {}
    foreach net $order {
        if {[lsearch -index 0 $mine $net] >= 0} {lappend tracks [list $net]}
    }
    set free {}
    foreach span [lsort -real -index 1 $mine] {
        lassign $span net x1 x2
        if {$net in $order} continue
        set placed 0
        for {set t 0} {$t < [llength $free]} {incr t} {
            if {[lindex $free $t 1] < $x1 - 1.0} {
                lset free $t 0 [concat [lindex $free $t 0] $net]
                lset free $t 1 $x2
                set placed 1
                break
            }
        }
        if {!$placed} {lappend free [list [list $net] $x2]}
    }
    foreach item $free {lappend tracks [lindex $item 0]}
    return $tracks
}

# Draw a metal2 track of width W centred on y, labelled with its net at its left end
proc draw_track {net x1 x2 y w} {
    rect metal2 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
    box values [snapped [expr {$x1 + 0.1}]]um [snapped [expr {$y - 0.1}]]um \
        [snapped [expr {$x1 + 0.3}]]um [snapped [expr {$y + 0.1}]]um
    label $net c metal2
}

# Draw via1 and via2 cuts centred on x, y
proc via12 {x y} {rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
proc via23 {x y} {rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}

# Write the cell and its devices into build/layout, then leave Magic
proc write_cell {root name} {
    catch {cellname delete (UNNAMED)}
    file mkdir $root/build/layout
    cd $root/build/layout
    writeall force
    gds write $name.gds
    cd $root
    quit -noprompt
}
