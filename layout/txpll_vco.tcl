# Ring oscillator layout

# Set device sizes: finger width, length, fingers
set stage_source_p {28.8 0.35 7}
set stage_input_p {12 0.35 3}
set stage_input_n {9 0.3 2}
set stage_source_n {25.2 0.3 4}
set bias_diode_p {15 0.35 4}
set bias_mirror_p {15 0.35 4}
set bias_diode_n {15 0.3 2}
set bank_unit 3.2
set bank_switch_w 1.5
set keeper_l 4

# Set drawing rules
set row_gap 1.1
set track_space 0.4
set track_width 0.3
set wide_tracks {vreg 1.2 vss 1.2 vdd 0.8}
set ring_nodes {n1 n2 n3}
set ring_space 0.9
set upper_order {n1 pbias n2 nbias n3 vreg vss}
set lower_order {vss}
set ports {vdd vreg vss en vctrl band0 band1 band2 out}

# Start an empty cell
set root [pwd]
source $root/layout/draw.tcl
drc off
units internal
snap internal
cellname create txpll_vco
load txpll_vco

# Keep the MIM row and the flipped lower row relative to their own frames, because
# they are placed only once the channel heights are known
set frame top
array set cursor {top 0.0 bottom 0.0 cap 0.0}
array set offset {top 0.0 cap 0.0 bottom 0.0}
set top_y 0.0
set bottom_depth 0.0
set risers {}
set paints {}
set movers {}
set connectors {}
array set pins {}
array set group_x {}

proc later {layer x1 y1 x2 y2} {
    global paints frame
    lappend paints [list $frame $layer $x1 $y1 $x2 $y2]
}

# Record a riser from y to the net's track in the nearest channel
proc pin {net x y layer} {
    global pins risers frame
    set channel [expr {$frame eq "top" ? "upper" : "lower"}]
    if {$layer eq "m4" || ($frame eq "cap" && $layer eq "m3up")} {set channel upper}
    lappend pins($channel,$net) $x
    lappend risers [list $frame $channel $net [snapped $x] [snapped $y] $layer]
}

# Place a transistor with its guard ring, gate riser on the left and body riser on
# the right. Flip it in the lower row so that its terminals face the channel above.
proc mos {name type size gate source drain body} {
    global cursor frame row_gap top_y bottom_depth movers
    lassign $size wf l nf
    set sign [expr {$frame eq "top" ? 1 : -1}]

    # Refuse short fingered devices: the generator alternates their gate contacts top and
    # bottom, across the path of the source and drain risers
    if {$nf > 1 && $l < 0.26} {error "$name: draw L < 0.26 um as one finger"}
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $wf l $l nf $nf m 1 guard 1 topc 1 botc 0 viagr 100
    if {$sign < 0} {
        select clear
        select cell $name
        upsidedown
        select clear
    }
    lassign [guard_half $name] hx hy
    set spare [expr {[string match *nvt* $type] ? 1.0 : 0.0}]
    set cx [expr {$cursor($frame) + $spare + 0.9 + $hx}]
    set cy [expr {$sign * $hy}]
    place $name $cx [expr {$cy + ($frame eq "top" ? 0 : -1000)}]
    lappend movers [list $frame $name $cx $cy]

    # Follow the generator's finger pitch and gate contact row
    set gate_contact [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set pitch [expr {($nf > 1 && $l < 0.185 ? 0.185 : $l) + 0.29}]
    set core_y [expr {$cy - $sign * ($gate_contact + 0.035) / 2.0}]
    set gate_y [expr {$core_y + $sign * ($wf / 2.0 + $gate_contact)}]

    # Strap the gates and bring them out on the left
    set gate_x [expr {$cx - $hx - 0.45}]
    set last_gate [expr {$cx + ($nf - 1) * $pitch / 2.0}]
    later metal1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.115}] [expr {$last_gate + 0.1}] [expr {$gate_y + 0.115}]
    pin $gate $gate_x [expr {$gate_y + $sign * 0.115}] m1

    # Take sources from even stripes, drains from odd ones
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        pin [expr {$k % 2 ? $drain : $source}] $x $core_y m1
    }
    pin $body [expr {$cx + $hx}] [expr {$cy + $sign * $hy}] m1
    if {$sign > 0} {
        set top_y [expr {max($top_y, 2 * $hy)}]
    } else {
        set bottom_depth [expr {max($bottom_depth, 2 * $hy)}]
    }
    set cursor($frame) [expr {$cx + $hx + $row_gap + $spare}]
}

# Place a poly resistor as an even number of bars in series, ends at the bottom
proc resistor {name type width length bars end1 end2} {
    global cursor frame row_gap top_y
    set piece [expr {$length / $bars}]
    box values 0 0 0 0
    magic::gencell sky130::$type $name l $piece nx $bars guard 1 viagr 100
    lassign [guard_half $name] hx hy
    set cx [expr {$cursor($frame) + 0.9 + $hx}]
    set cy $hy
    place $name $cx $cy
    set pitch [expr {$width + 0.48}]
    set pad_y [expr {$piece / 2.0 + 1.0}]
    for {set k 0} {$k < $bars - 1} {incr k} {
        set x1 [expr {$cx + ($k - ($bars - 1) / 2.0) * $pitch}]
        set x2 [expr {$x1 + $pitch}]
        set y [expr {$k % 2 ? $cy - $pad_y : $cy + $pad_y}]
        later metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
    pin $end1 [expr {$cx - ($bars - 1) / 2.0 * $pitch}] [expr {$cy - $pad_y}] m1
    pin $end2 [expr {$cx + ($bars - 1) / 2.0 * $pitch}] [expr {$cy - $pad_y}] m1
    pin vss [expr {$cx + $hx}] [expr {$cy + $hy}] m1
    set top_y [expr {max($top_y, 2 * $hy)}]
    set cursor($frame) [expr {$cx + $hx + $row_gap}]
}

# Place MIM units between the channels, top edges on the frame's y = 0. Top plates
# rise to the upper channel, bottom plates drop to the lower one (rise with UP set).
proc bank {top unit groups {up 0} {riser middle}} {
    global cursor movers frame group_x
    set frame cap
    set units {}
    set first 1
    foreach group $groups {
        lassign $group name count bottom
        if {!$first} {set cursor(cap) [expr {$cursor(cap) + 0.7}]}
        set first 0
        set xs {}
        for {set k 0} {$k < $count} {incr k} {
            set inst ${name}_$k
            box values 0 0 0 0
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $unit l $unit bconnect 0 tconnect 0
            select clear
            select cell $inst
            rotate 90
            set b [box values]
            set hx [expr {([lindex $b 2] - [lindex $b 0]) / 400.0}]
            set hy [expr {([lindex $b 3] - [lindex $b 1]) / 400.0}]
            set x [expr {$cursor(cap) + $hx}]

            # Park each unit at its own x at once, because Magic drops an instance that
            # lands on an identical one
            place $inst $x [expr {-1000 - $hy}]
            lappend movers [list cap $inst $x [expr {-$hy}]]
            lappend xs $x
            lappend units $x
            set cursor(cap) [expr {$cursor(cap) + 2 * $hx + 0.5}]
        }
        set half [expr {$unit / 2.0 + 0.2}]
        set group_x($bottom) [expr {[lindex $xs 0] - $half}]
        later metal3 [lindex $xs 0] [expr {-2 * $half}] [lindex $xs end] 0
        if {$up} {
            pin $bottom [expr {[lindex $xs 0] - 0.6}] -0.1 m3up
        } else {
            pin $bottom [expr {[lindex $xs 0] - 0.6}] [expr {-2 * $hy + 0.1}] m3
        }
    }
    set cursor(cap) [expr {$cursor(cap) + 0.7}]

    # Join the top plates across the units and rise from one of them
    set cy [expr {-0.2 - $unit / 2.0}]
    later metal4 [expr {[lindex $units 0] - 0.3}] [expr {$cy - 0.3}] [expr {[lindex $units end] + 0.8}] [expr {$cy + 0.3}]
    set index [expr {$riser eq "middle" ? [llength $units] / 2 : ($riser eq "first" ? 0 : [llength $units] - 1)}]
    pin $top [expr {[lindex $units $index] + 0.5}] $cy m4
}

# Join a net's tracks in both channels with a met3 strap
proc connector {net x} {
    global pins connectors
    lappend pins(upper,$net) $x
    lappend pins(lower,$net) $x
    lappend connectors [list $net $x]
}

# Draw the vdd side: enable inverter and level restorer
set frame top
mos MEN sky130_fd_pr__nfet_01v8 {0.42 0.15 1} en vss enb vss
mos MEP sky130_fd_pr__pfet_01v8 {0.84 0.15 1} en vdd enb vdd
mos MRH sky130_fd_pr__pfet_01v8 {8 0.15 1} enb vdd rh vdd
mos MRP sky130_fd_pr__pfet_01v8 {3 0.15 1} rx rh ry vdd
mos MRN sky130_fd_pr__nfet_01v8 {1 0.15 1} rx vss ry vss
mos MRD sky130_fd_pr__nfet_01v8 {0.42 0.15 1} enb vss ry vss
resistor RF sky130_fd_pr__res_high_po_0p35 0.35 20 2 rx ry
mos MMP sky130_fd_pr__pfet_01v8 {3 0.15 1} ry vdd rz vdd
mos MMN sky130_fd_pr__nfet_01v8 {1.5 0.15 1} ry vss rz vss
mos MOP sky130_fd_pr__pfet_01v8 {8 0.15 1} rz vdd out vdd
mos MON sky130_fd_pr__nfet_01v8 {4 0.15 1} rz vss out vss

# Draw the band inverters below
set frame bottom
foreach bit {0 1 2} {
    mos MBN$bit sky130_fd_pr__nfet_01v8 {0.5 0.15 1} band$bit vss bandb$bit vss
    mos MBP$bit sky130_fd_pr__pfet_01v8 {1.0 0.15 1} band$bit vdd bandb$bit vdd
}
connector vdd -1.0

# Draw the ring core: stages, banks under them, switches and keepers below
set core_left [expr {max($cursor(top), $cursor(bottom)) + 0.5}]
foreach name {top bottom} {set cursor($name) [expr {$core_left + 2.0}]}
set cursor(cap) [expr {$core_left + 2.0}]
set frame top
mos MST sky130_fd_pr__nfet_01v8 {0.42 0.15 1} enb vss n1 vss
foreach stage {1 2 3} {
    set in n[expr {$stage == 1 ? 3 : $stage - 1}]
    mos MPS$stage sky130_fd_pr__pfet_01v8_lvt $stage_source_p pbias vreg ps$stage vreg
    mos MPI$stage sky130_fd_pr__pfet_01v8_lvt $stage_input_p $in ps$stage n$stage vreg
    mos MNI$stage sky130_fd_pr__nfet_01v8_lvt $stage_input_n $in ns$stage n$stage vss
    mos MNS$stage sky130_fd_pr__nfet_01v8_lvt $stage_source_n nbias vss ns$stage vss
}
foreach stage {1 2 3} riser {last middle first} {
    bank n$stage $bank_unit [list [list CB${stage}0 1 bb${stage}0] [list CB${stage}1 2 bb${stage}1] \
        [list CB${stage}2 4 bb${stage}2]] 0 $riser
    if {$stage == 1} {bank n3 4 {{CC 1 rx}} 1}
}
set frame bottom
foreach stage {1 2 3} {
    foreach bit {0 1 2} {
        set width [expr {$bank_switch_w * (1 << $bit)}]
        set cursor(bottom) [expr {max($cursor(bottom), $group_x(bb$stage$bit) - 1.0)}]
        mos MSW$stage$bit sky130_fd_pr__nfet_01v8 [list $width 0.15 1] bandb$bit vss bb$stage$bit vss
        mos MKN$stage$bit sky130_fd_pr__nfet_01v8 [list 0.42 $keeper_l 1] band$bit vmid bb$stage$bit vss
    }
}

# Draw the bias and control transconductor
set frame top
mos MPD sky130_fd_pr__pfet_01v8_lvt $bias_diode_p pbias vreg pbias vreg
mos MPU sky130_fd_pr__pfet_01v8 {0.42 0.15 1} en vreg pbias vreg
mos MPM sky130_fd_pr__pfet_01v8_lvt $bias_mirror_p pbias vreg nbias vreg
mos MND sky130_fd_pr__nfet_01v8_lvt $bias_diode_n nbias vss nbias vss
mos MNO sky130_fd_pr__nfet_01v8 {0.42 0.15 1} enb vss nbias vss
mos MFT sky130_fd_pr__nfet_01v8 {10 0.15 1} en vss foot vss
mos MCX sky130_fd_pr__nfet_01v8_lvt {2.5 0.5 1} vctrl foot pbias vss
mos MC sky130_fd_pr__nfet_03v3_nvt {3.7 0.9 1} vctrl foot pbias vss
resistor RFX sky130_fd_pr__res_high_po_1p41 1.41 12.1 2 foot pbias
resistor RM1 sky130_fd_pr__res_high_po_0p35 0.35 80 8 vreg vmid
resistor RM2 sky130_fd_pr__res_high_po_0p35 0.35 120 12 vmid vss

# Strap the plate bias, then place the filter caps clear of the lower row
connector vmid [expr {$cursor(cap) + 1.0}]
set cursor(cap) [expr {max($cursor(cap) + 2.0, $cursor(bottom))}]
bank vreg 6 {{CBP 1 pbias}} 1
bank nbias 6 {{CBN 1 vss}} 1
bank vmid 10 {{CM 1 vss}} 1
set core_right [expr {max($cursor(top), $cursor(cap), $cursor(bottom)) + 0.5}]
foreach x [list [expr {$core_left - 0.5}] [expr {$core_right + 0.5}]] {lappend pins(upper,vss) $x}
lappend pins(lower,vss) [expr {$core_left - 0.5}]

# Give the ring nodes one span so their wires match
set low 1e9
set high -1e9
foreach net $ring_nodes {
    foreach x $pins(upper,$net) {set low [expr {min($low, $x)}]; set high [expr {max($high, $x)}]}
}
foreach net $ring_nodes {lappend pins(upper,$net) $low $high}

# Assign tracks: fixed order first, then pack the rest left to right
array set track_widths $wide_tracks
array set track_y {}
set spans {}
proc channel {name order start} {
    global pins spans track_y track_widths track_width track_space ring_space
    set mine {}
    foreach key [array names pins $name,*] {
        set net [lindex [split $key ,] 1]
        set xs [lsort -real $pins($key)]
        lappend mine [list $net [expr {[lindex $xs 0] - 0.4}] [expr {[lindex $xs end] + 0.4}]]
    }
    set tracks [pack_tracks $mine $order]
    set y $start
    foreach track $tracks {
        set w $track_width
        set space $track_space
        foreach net $track {
            if {[info exists track_widths($net)]} {set w [expr {max($w, $track_widths($net))}]}
            if {$net in $order} {set space $ring_space}
        }
        set y [expr {$y - $w / 2.0}]
        foreach net $track {set track_y($name,$net) $y}
        set y [expr {$y - $w / 2.0 - $space}]
    }
    foreach span $mine {lappend spans [concat $name $span]}
    return $y
}
set upper_end [channel upper $upper_order -1.2]
set offset(cap) [expr {$upper_end - 2.0}]
set bank_depth [expr {2 * ($bank_unit / 2.0 + 0.2) + 1.46}]
set lower_end [channel lower $lower_order [expr {$offset(cap) - $bank_depth - 2.0}]]
set offset(bottom) [expr {$lower_end - 1.2}]

# Draw each track with its label
foreach span $spans {
    lassign $span channel net x1 x2
    set w $track_width
    if {[info exists track_widths($net)]} {set w $track_widths($net)}
    draw_track $net $x1 $x2 $track_y($channel,$net) $w
    set index [lsearch $ports $net]
    if {$index >= 0 && ($channel eq "upper" || ![info exists track_y(upper,$net)])} {
        port make [expr {$index + 1}]
    }
}

# Move the MIM units and the lower row into place, then paint what was kept
foreach item $movers {
    lassign $item where name x y
    if {$where ne "top"} {place $name $x [expr {$y + $offset($where)}]}
}
foreach item $paints {
    lassign $item where layer x1 y1 x2 y2
    set dy $offset($where)
    rect $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
}

# Draw the risers and their vias
foreach riser $risers {
    lassign $riser where channel net x y layer
    set y [expr {$y + $offset($where)}]
    set t $track_y($channel,$net)
    switch $layer {
        m1 {
            rect metal1 [expr {$x - 0.13}] [expr {min($y, $t - 0.18)}] [expr {$x + 0.13}] [expr {max($y, $t + 0.18)}]
            via12 $x $t
        }
        m3 - m3up {
            rect metal3 [expr {$x - 0.2}] [expr {min($y, $t - 0.2)}] [expr {$x + 0.2}] [expr {max($y, $t + 0.2)}]
            via23 $x $t
        }
        m4 {
            rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$t + 0.8}]
            rect metal3 [expr {$x - 0.2}] [expr {$t - 0.2}] [expr {$x + 0.2}] [expr {$t + 0.8}]
            rect via3 [expr {$x - 0.16}] [expr {$t + 0.3}] [expr {$x + 0.16}] [expr {$t + 0.62}]
            via23 $x $t
        }
    }
}
foreach item $connectors {
    lassign $item net x
    set y1 $track_y(lower,$net)
    set y2 $track_y(upper,$net)
    rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    via23 $x $y1
    via23 $x $y2
}

# Surround the core with a p+ ring, tied to vss where its tracks cross
set ring_bottom [expr {min($offset(bottom) - $bottom_depth, $offset(cap) - 12.5) - 1.5}]
set ring_top [expr {$top_y + 1.5}]
foreach {x1 y1 x2 y2} [list \
        [expr {$core_left - 0.75}] $ring_bottom [expr {$core_left - 0.25}] $ring_top \
        [expr {$core_right + 0.25}] $ring_bottom [expr {$core_right + 0.75}] $ring_top \
        [expr {$core_left - 0.75}] $ring_bottom [expr {$core_right + 0.75}] [expr {$ring_bottom + 0.5}] \
        [expr {$core_left - 0.75}] [expr {$ring_top - 0.5}] [expr {$core_right + 0.75}] $ring_top] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    rect locali [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    rect psubdiffcont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}
via12 [expr {$core_left - 0.5}] $track_y(upper,vss)
via12 [expr {$core_right + 0.5}] $track_y(upper,vss)
via12 [expr {$core_left - 0.5}] $track_y(lower,vss)

# Write the cell and its devices
write_cell $root txpll_vco
