# Charge pump layout

# Set drawing rules
set row_gap 1.1
set track_width 0.3
set track_space 0.4
set strap_pitch 0.8
set wide_tracks {vdd 0.8 vss 0.8}
set ports {vdd vss en up upb dn dnb vref ib_cp ib_amp icp0 icp1 icp2 icp3 icp4 icp5 icp6 cal0 cal1 vcp vc1}
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt

# Start an empty cell
set root [pwd]
source $root/layout/draw.tcl
drc off
units internal
snap internal
cellname create txpll_cp
load txpll_cp

# Keep every row relative to its own bottom edge until the channel heights are known
set row -1
set devices {}
set paints {}
set risers {}
set blocked {}
set dummies 0
array set pins {}
array set cursor {}
array set height {}

proc later {layer x1 y1 x2 y2} {
    global paints row
    lappend paints [list $row $layer $x1 $y1 $x2 $y2]
}

# Park a new instance far below at its own x at once, because Magic drops an instance
# that lands on an identical one, and note where it goes in its row
proc park {name x y} {
    global devices row
    place $name $x [expr {$y - 2000 - 100 * $row}]
    lappend devices [list $row $name $x $y]
}

proc new_row {} {
    global row cursor height
    incr row
    set cursor($row) 0.0
    set height($row) 0.0
}

# Record a riser from y down to the net's track in the channel under the row
proc pin {net x y kind} {
    global pins risers row
    lappend pins($row,$net) [snapped $x]
    lappend risers [list $row $net [snapped $x] [snapped $y] $kind]
}

# Place a transistor of total width W with its guard ring, gate riser on the left and
# body riser on the right
proc mos {name type size gate source drain body} {
    global cursor row row_gap height
    lassign $size width length fingers

    # Split short fingered devices into single fingers: the generator alternates their gate
    # contacts top and bottom, across the path of the source and drain risers
    if {$fingers > 1 && $length < 0.26} {
        for {set k 0} {$k < $fingers} {incr k} {
            mos ${name}_$k $type [list [expr {$width / $fingers}] $length 1] $gate $source $drain $body
        }
        return
    }
    set finger [expr {$width / $fingers}]
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $finger l $length nf $fingers m 1 guard 1 topc 1 botc 0 viagr 100
    lassign [guard_half $name] hx hy
    set cx [expr {$cursor($row) + 0.9 + $hx}]
    set cy $hy
    park $name $cx $cy

    # Follow the generator's finger pitch and gate contact row
    set gate_contact [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set pitch [expr {$length + 0.29}]
    set core_y [expr {$cy - ($gate_contact + 0.035) / 2.0}]
    set gate_y [expr {$core_y + $finger / 2.0 + $gate_contact}]

    # Strap the gates and bring them out on the left
    set gate_x [expr {$cx - $hx - 0.45}]
    set last_gate [expr {$cx + ($fingers - 1) * $pitch / 2.0}]
    later metal1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.115}] [expr {$last_gate + 0.1}] [expr {$gate_y + 0.115}]
    pin $gate $gate_x [expr {$gate_y + 0.115}] m1

    # Take sources from even stripes, drains from odd ones
    for {set k 0} {$k <= $fingers} {incr k} {
        pin [expr {$k % 2 ? $drain : $source}] [expr {$cx + ($k - $fingers / 2.0) * $pitch}] $core_y m1
    }
    pin $body [expr {$cx + $hx}] [expr {$cy + $hy}] m1
    set height($row) [expr {max($height($row), 2 * $hy)}]
    set cursor($row) [expr {$cx + $hx + $row_gap}]
}

# Place a shorted transistor of one finger at a row end
proc dummy {type size rail} {
    global dummies
    incr dummies
    lassign $size width length
    mos MDUMMY$dummies $type [list $width $length 1] $rail $rail $rail $rail
}

# Place units of several devices in the order of PATTERN, one letter a unit, with a
# dummy at each end. DEVICES maps each letter to its name, gate, source, drain and body.
proc units {type unit pattern devices rail} {
    global unit_count
    lassign $unit width length fingers
    set finger [list [expr {$width / $fingers}] $length]
    dummy $type $finger $rail
    foreach letter [split $pattern ""] {
        lassign [dict get $devices $letter] name gate source drain body
        mos ${name}_[incr unit_count($name)] $type $unit $gate $source $drain $body
    }
    dummy $type $finger $rail
}

# Place a poly resistor string as bars in series, bar k between NETS k and k + 1, with a
# tap wherever the net is named. Taps at the top drop on metal2 over the bars.
proc resistors {name type width length nets} {
    global cursor row row_gap height
    set bars [expr {[llength $nets] - 1}]
    box values 0 0 0 0
    magic::gencell sky130::$type $name l $length nx $bars guard 1 viagr 100
    lassign [guard_half $name] hx hy
    set cx [expr {$cursor($row) + 0.9 + $hx}]
    set cy $hy
    park $name $cx $cy
    set pitch [expr {$width + 0.48}]
    set pad_y [expr {$length / 2.0 + 1.0}]
    for {set j 0} {$j <= $bars} {incr j} {
        set y [expr {$j % 2 ? $cy + $pad_y : $cy - $pad_y}]
        set x [expr {$cx + ($j - $bars / 2.0) * $pitch}]
        if {$j > 0 && $j < $bars} {
            later metal1 [expr {$x - $pitch / 2.0}] [expr {$y - 0.2}] [expr {$x + $pitch / 2.0}] [expr {$y + 0.2}]
        } else {
            set x [expr {$x + ($j ? -0.5 : 0.5) * $pitch}]
        }
        set net [lindex $nets $j]
        if {$net ne "-"} {pin $net $x $y [expr {$j % 2 ? "m2" : "m1"}]}
    }
    pin vss [expr {$cx + $hx}] [expr {$cy + $hy}] m1
    set height($row) [expr {max($height($row), 2 * $hy)}]
    set cursor($row) [expr {$cx + $hx + $row_gap}]
}

# Place a MIM capacitor: the top plate drops on metal4, the bottom plate on metal3
proc mim {name size top bottom} {
    global cursor row row_gap height blocked
    lassign $size width length
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $width l $length bconnect 0 tconnect 0
    select clear
    select cell $name
    set b [box values]
    set hx [expr {([lindex $b 2] - [lindex $b 0]) / 400.0}]
    set hy [expr {([lindex $b 3] - [lindex $b 1]) / 400.0}]
    set cx [expr {$cursor($row) + 0.9 + $hx}]
    set cy $hy
    park $name $cx $cy
    pin $top $cx [expr {$cy - $hy + 1.2}] m4
    pin $bottom [expr {$cx - $hx + 2.0}] [expr {$cy - $hy + 0.1}] m3
    lappend blocked [list $row [expr {$cx - $hx}] [expr {$cx + $hx}]]
    set height($row) [expr {max($height($row), 2 * $hy)}]
    set cursor($row) [expr {$cx + $hx + $row_gap}]
}

# Draw the PMOS mirrors, input and output halves interleaved in every row
set mirror_p [dict create A {MPI pin vdd yi vdd} B {MPU pin vdd yu vdd}]
foreach k {0 1 2 3} {
    new_row
    units $pfet {16 8 4} ABBAABBA $mirror_p vdd
}

# Draw the PMOS cascodes with the calibration switches of their gates
new_row
units $pfet {64 0.5 16} ABBAABBA [dict create A {MPIC pcas yi pin vdd} B {MPUC pcd yu np vdd}] vdd
mos MNCP $nfet {0.42 0.15 1} calonb ncas ncd vss
mos MNCD $nfet {0.42 0.15 1} calon vss ncd vss
mos MPCP $nfet {0.42 0.15 1} calonb pcas pcd vss
mos MPCD $pfet {0.42 0.15 1} calonb vdd pcd vdd

# Draw the output: gate drivers, steering switches beside vcp and vidle, the calibration
# logic and keepers between them, and the idle node's capacitor
new_row
mos MGU1P $pfet {1.5 0.15 1} up vdd su1 vdd
mos MGU1N $nfet {2.5 0.15 1} up vss su1 vss
mos MGD1P $pfet {3.5 0.15 1} dnb vdd sd1 vdd
mos MGD1N $nfet {0.42 0.15 1} dnb vss sd1 vss
mos MSU1 $plvt {8 0.35 2} su1 np vcp vdd
mos MSD1 $nlvt {4 0.15 1} sd1 nn vcp vss
mos MTVN $nlvt {0.42 0.15 1} calonb bin vcp vss
mos MTVP $plvt {0.42 0.35 1} calon vcp bin vdd
mos MKCPN $nlvt {8 0.15 2} calon vcp vidle vss
mos MKCPP $plvt {16 0.35 2} calonb vidle vcp vdd
mos MKC1N $nlvt {10 0.15 1} calon vc1 vidle vss
mos MKC1P $plvt {20 0.35 1} calonb vidle vc1 vdd
mos MSD2 $nlvt {4 0.15 1} sd2 nn vidle vss
mos MSU2 $plvt {8 0.35 2} su2 np vidle vdd
mos MGD2N $nfet {0.42 0.15 1} dn vss sd2 vss
mos MGD2P $pfet {3.5 0.15 1} dn vdd sd2 vdd
mos MGU2N $nfet {2.5 0.15 1} upb vss su2 vss
mos MGU2P $pfet {1.5 0.15 1} upb vdd su2 vdd
mim CCOUT_0 {30 21.6} vidle vss
mim CCOUT_1 {30 21.6} vidle vss
mos MIC0N $nfet {0.42 0.15 1} cal0 vss cal0b vss
mos MIC0P $pfet {0.84 0.15 1} cal0 vdd cal0b vdd
mos MIC1N $nfet {0.42 0.15 1} cal1 vss cal1b vss
mos MIC1P $pfet {0.84 0.15 1} cal1 vdd cal1b vdd
mos MCONNA $nfet {0.84 0.15 1} cal0 vss xcon_x vss
mos MCONNB $nfet {0.84 0.15 1} cal1 vss xcon_x vss
mos MCONNC $nfet {0.84 0.15 1} en xcon_x calonb vss
mos MCONPA $pfet {1.68 0.15 1} cal0 vdd xcon_t vdd
mos MCONPB $pfet {1.68 0.15 1} cal1 xcon_t calonb vdd
mos MCONPC $pfet {0.84 0.15 1} en vdd calonb vdd
mos MCONIN $nfet {0.42 0.15 1} calonb vss calon vss
mos MCONIP $pfet {0.84 0.15 1} calonb vdd calon vdd
mos MLV10 $plvt {0.42 0.35 1} cal0b c100 lvm vdd
mos MLV08 $nlvt {0.42 0.15 1} cal0b c080 lvm vss
mos MLVMN $nlvt {0.42 0.15 1} cal1 lv lvm vss
mos MLVMP $plvt {0.42 0.35 1} cal1b lvm lv vdd
mos MLV06 $nlvt {0.42 0.15 1} cal1b c060 lv vss
mos MLVBN $nlvt {0.42 0.15 1} calon bin lv vss
mos MLVBP $plvt {0.42 0.35 1} calonb lv bin vdd

# Draw the buffer amplifier: both input pairs interleaved, loads and output stage
new_row
foreach letter {A B B A} {
    set side [expr {$letter eq "A" ? 1 : 2}]
    set input [expr {$letter eq "A" ? "bin" : "vidle"}]
    mos MN${side}_[incr pair_n($side)] $nlvt {16 0.5 4} $input tn a$side vss
}
foreach letter {A B B A} {
    set side [expr {$letter eq "A" ? 1 : 2}]
    set input [expr {$letter eq "A" ? "bin" : "vidle"}]
    mos MP${side}_[incr pair_p($side)] $plvt {32 0.5 8} $input tp b$side tp
}
mos MLB1 $nlvt {16 1 4} b1 vss b1 vss
mos MXB1 $nlvt {16 1 4} b1 vss a2 vss
mos MXB2 $nlvt {16 1 4} b2 vss a1 vss
mos MLB2 $nlvt {16 1 4} b2 vss b2 vss
mos MLA1 $plvt {8 0.5 2} a1 vdd a1 vdd
mos MLA2 $plvt {8 0.5 2} a2 vdd a2 vdd
mos MCP $plvt {48 0.5 12} a2 vdd c vdd
mos MCD $nfet {48 1 12} c vss c vss
mos MON $nfet {48 1 12} c vss vidle vss
mos MOP $plvt {48 0.5 12} a1 vdd vidle vdd
mos MTN $nfet {24 2 12} nbc vss tn vss
mos MTNS $nfet {8 0.15 2} calon tnx tn vss

# Draw the amplifier's calibration tails
new_row
mos MTNX $nfet {120 2 60} nbc vss tnx vss
mos MTPX $pfet {240 2 60} ib_amp vdd tpx vdd
mos MTPS $pfet {16 0.15 2} calonb tpx tp vdd
mos MTP $pfet {48 2 12} ib_amp vdd tp vdd

# Draw the NMOS cascodes
new_row
units $nfet {32 0.5 8} IDUUDIIDUUDI \
    [dict create I {MMIC ncas xi dac vss} D {MMDC ncd xd nn vss} U {MMUC ncas xu pin vss}] vss

# Draw the NMOS mirrors, all three interleaved in every row
set mirror_n [dict create I {MMI dac vss xi vss} D {MMD dac vss xd vss} U {MMU dac vss xu vss}]
foreach k {0 1 2 3} {
    new_row
    units $nfet {16 8 4} IDUUDI $mirror_n vss
}

# Draw the DAC in two rows, each bit's units placed symmetrically about the row centre,
# with the reference and calibration copies at the ends of the second row
set dac_bits [dict create]
foreach bit {0 1 2 3 4 5 6} {dict set dac_bits $bit [list MDAC$bit pb vdd pu$bit vdd]}
dict set dac_bits R {MREF pb vdd r100 vdd}
dict set dac_bits C {MCAL pb vdd c100 vdd}
new_row
set half {6 5 6 4 6 5 6}
set order [concat $half 3 2 [lreverse $half]]
dummy $pfet {4 2} vdd
foreach bit $order {
    lassign [dict get $dac_bits $bit] name gate source drain body
    mos ${name}_[incr dac_count($bit)] $pfet {16 2 4} $gate $source $drain $body
}
dummy $pfet {4 2} vdd
foreach bit {0 1 2 3 4 5 6} width {0.5 1 2 4 8 16 32} fingers {1 1 1 1 2 4 8} {
    mos MSW$bit $nlvt [list $width 0.15 $fingers] icp$bit dac pu$bit vss
}
new_row
dummy $pfet {4 2} vdd
foreach bit [concat R C $half 3 1 0 [lreverse $half] C R] {
    lassign [dict get $dac_bits $bit] name gate source drain body
    set size {16 2 4}
    if {$bit eq "1"} {set size {8 2 2}} elseif {$bit eq "0"} {set size {4 2 1}}
    mos ${name}_[incr dac_count($bit)] $pfet $size $gate $source $drain $body
}
dummy $pfet {4 2} vdd

# Draw the bias: input diodes, cascode references, the reference amplifier and its
# resistor strings, and the reference's filter capacitor
new_row
mos MBC $pfet {16 2 4} ib_cp vdd ib_cp vdd
mos MBCU $pfet {0.42 0.15 1} en vdd ib_cp vdd
mos MBCN $pfet {16 2 4} ib_cp vdd nbc vdd
mos MBCC $pfet {4 2 1} ib_cp vdd ncas vdd
mos MPCAS $pfet {0.84 2 1} pcas vdd pcas vdd
mos MBA $pfet {16 2 4} ib_amp vdd ib_amp vdd
mos MBAU $pfet {0.42 0.15 1} en vdd ib_amp vdd
mos MNBC $nfet {8 2 4} nbc vss nbc vss
mos MNCAS $nfet {1 7 1} ncas vss ncas vss
mos MPCS $nfet {2 2 1} nbc vss pcas vss
mos MAT $nfet {4 2 2} nbc vss ta vss
mos MA1 $nlvt {1 4 1} t075 ta x1 vss
mos MA2 $nlvt {1 4 1} vref ta pb vss
mos MA3 $pfet {2 2 1} x1 vdd x1 vdd
mos MA4 $pfet {2 2 1} x1 vdd pb vdd
mos MPBU $pfet {0.42 0.15 1} en vdd pb vdd
resistors RRS sky130_fd_pr__res_high_po_0p69 0.69 9.49 \
    [concat r100 - - - - t075 [lrepeat 14 -] vss]
resistors RRC sky130_fd_pr__res_high_po_0p69 0.69 9.49 \
    [concat c100 - - - c080 - - - c060 [lrepeat 11 -] vss]
mim CCPB {30 30} pb vss
set rows [expr {$row + 1}]

# Join each net's tracks in consecutive rows with met3 straps placed clear of each
# other, of the net's own risers and of the MIM plates
set straps {}
proc strap_free {net x a b} {
    global straps pins blocked strap_pitch
    foreach strap $straps {
        lassign $strap other sx sa sb
        if {$sa <= $b && $a <= $sb && abs($x - $sx) < $strap_pitch} {return 0}
    }
    foreach channel [list $a $b] {
        foreach px $pins($channel,$net) {
            if {abs($x - $px) < 0.5} {return 0}
        }
    }
    foreach item $blocked {
        lassign $item r x1 x2
        if {$a <= $r && $r <= $b && $x > $x1 - 2.0 && $x < $x2 + 2.0} {return 0}
    }
    return 1
}
set nets {}
foreach key [array names pins] {lappend nets [lindex [split $key ,] 1]}
foreach net [lsort -unique $nets] {
    set used {}
    for {set r 0} {$r < $rows} {incr r} {
        if {[info exists pins($r,$net)]} {lappend used $r}
    }
    foreach a [lrange $used 0 end-1] b [lrange $used 1 end] {
        set xa [lsort -real $pins($a,$net)]
        set xb [lsort -real $pins($b,$net)]
        set low [expr {max([lindex $xa 0], [lindex $xb 0])}]
        set high [expr {min([lindex $xa end], [lindex $xb end])}]
        set x0 [snapped [expr {($low + $high) / 2.0}]]
        for {set step 0} {1} {incr step} {
            set x [expr {$x0 + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.5}]
            if {[strap_free $net $x $a $b]} break
        }
        lappend straps [list $net $x $a $b]
        lappend pins($a,$net) $x
        lappend pins($b,$net) $x
    }
}

# Assign tracks under each row: supplies first, then pack the rest left to right
array set track_widths $wide_tracks
array set track_y {}
array set offset {}
set spans {}
set top 0.0
for {set r 0} {$r < $rows} {incr r} {
    set offset($r) [expr {$top - $height($r)}]
    set mine {}
    foreach key [array names pins $r,*] {
        set net [lindex [split $key ,] 1]
        set xs [lsort -real $pins($key)]
        lappend mine [list $net [expr {[lindex $xs 0] - 0.4}] [expr {[lindex $xs end] + 0.4}]]
    }
    set tracks [pack_tracks $mine {vdd vss}]
    set y [expr {$offset($r) - 1.2}]
    foreach track $tracks {
        set w $track_width
        foreach net $track {
            if {[info exists track_widths($net)]} {set w [expr {max($w, $track_widths($net))}]}
        }
        set y [expr {$y - $w / 2.0}]
        foreach net $track {set track_y($r,$net) $y}
        set y [expr {$y - $w / 2.0 - $track_space}]
    }
    foreach span $mine {lappend spans [concat $r $span]}
    puts [format "txpll_cp: row %d from y %.2f to %.2f um, %.1f um wide, %d tracks under it" \
        $r $offset($r) [expr {$offset($r) + $height($r)}] $cursor($r) [llength $tracks]]
    set top [expr {$y - 1.0}]
}

# Draw each track with its label, and make the first track of each port its pin
array set labelled {}
foreach span [lsort -integer -index 0 $spans] {
    lassign $span r net x1 x2
    set w $track_width
    if {[info exists track_widths($net)]} {set w $track_widths($net)}
    draw_track $net $x1 $x2 $track_y($r,$net) $w
    set index [lsearch $ports $net]
    if {$index >= 0 && ![info exists labelled($net)]} {
        port make [expr {$index + 1}]
        set labelled($net) 1
    }
}

# Move every instance into its row, then paint what was kept
foreach item $devices {
    lassign $item r name x y
    place $name $x [expr {$y + $offset($r)}]
}
foreach item $paints {
    lassign $item r layer x1 y1 x2 y2
    set dy $offset($r)
    rect $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
}

# Draw the risers, the straps and their vias
proc metal1_riser {x y t} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $t - 0.18)}] [expr {$x + 0.13}] [expr {max($y, $t + 0.18)}]
    via12 $x $t
}
foreach riser $risers {
    lassign $riser r net x y kind
    set y [expr {$y + $offset($r)}]
    set t $track_y($r,$net)
    switch $kind {
        m1 {metal1_riser $x $y $t}
        m2 {
            set drop [expr {$offset($r) - 0.6}]
            via12 $x $y
            rect metal2 [expr {$x - 0.15}] [expr {$drop - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            via12 $x $drop
            metal1_riser $x [expr {$drop + 0.25}] $t
        }
        m3 {
            rect metal3 [expr {$x - 0.2}] [expr {$t - 0.2}] [expr {$x + 0.2}] $y
            via23 $x $t
        }
        m4 {
            rect metal4 [expr {$x - 0.3}] [expr {$t + 0.2}] [expr {$x + 0.3}] $y
            rect metal3 [expr {$x - 0.2}] [expr {$t - 0.2}] [expr {$x + 0.2}] [expr {$t + 0.8}]
            rect via3 [expr {$x - 0.16}] [expr {$t + 0.3}] [expr {$x + 0.16}] [expr {$t + 0.62}]
            via23 $x $t
        }
    }
}
foreach strap $straps {
    lassign $strap net x a b
    set y1 $track_y($b,$net)
    set y2 $track_y($a,$net)
    rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    via23 $x $y1
    via23 $x $y2
}

# Write the cell and its devices
write_cell $root txpll_cp
