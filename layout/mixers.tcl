# Mixers layout, both channels

# Device sizes, as in the schematic
# A tail_deg length of zero leaves the tail sources on vss.
set size {
    in       {w 200 l 0.25 nf 20}
    tail     {w 160 l 0.5 nf 10}
    on       {w 36 l 0.15 nf 6}
    dump     {w 18 l 0.15 nf 3}
    deg      {w 12 l 22.2}
    load     {w 12 l 21.2}
    tail_deg {w 12 l 3.5}
}

# Start from empty cells, because load reads any earlier copy
set out build/layout
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag]

# Spacing of cells, tracks and m3 columns
set cell_gap 1.0
set track_pitch 1.0
set column_pitch 0.8

proc um {value} {
    return [format %.3fum $value]
}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Read the bounding box of the cell being edited, in um
# Box values come in the internal unit of the kit's magicrc, 5 nm.
proc cell_box {} {
    select top cell
    set values [box values]
    select clear
    return [lmap value $values {expr {$value * 0.005}}]
}

# Draw a transistor with one m2 strap for each diffusion terminal
proc draw_mos {name model w l nf ring} {
    global cells
    load $name -silent
    set p [sky130::${model}_defaults]
    dict set p w [expr {$w / $nf}]
    dict set p l $l
    dict set p nf $nf
    if {$ring} {
        dict set p viagb 100
    }
    sky130::${model}_draw $p

    # Stripe pitch of the generator, at least 0.48 um for the shortest gates
    set pitch [expr {max($l + 0.29, 0.48)}]
    set finger [expr {$w / $nf}]
    set half_stripes [expr {$nf * $pitch / 2.0}]
    set half_gates [expr {($nf - 1) * $pitch / 2.0}]
    set top [expr {$finger / 2.0}]

    # Join the gate contacts along the top and the bottom
    rect metal1 [expr {-$half_gates - 0.145}] [expr {$top + 0.16}] \
        [expr {$half_gates + 0.145}] [expr {$top + 0.46}]
    rect metal1 [expr {-$half_gates - 0.145}] [expr {-$top - 0.16}] \
        [expr {$half_gates + 0.145}] [expr {-$top - 0.46}]

    # Strap even stripes low and odd stripes high
    set band [expr {min(1.0, ($finger - 0.6) / 2.0)}]
    set a_low [expr {-$top + 0.2}]
    set b_high [expr {$top - 0.2}]
    rect metal2 [expr {-$half_stripes - 0.13}] $a_low \
        [expr {$half_stripes + 0.13}] [expr {$a_low + $band}]
    rect metal2 [expr {-$half_stripes - 0.13}] [expr {$b_high - $band}] \
        [expr {$half_stripes + 0.13}] $b_high
    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        set x [expr {$stripe * $pitch - $half_stripes}]
        if {$stripe % 2 == 0} {
            rect via1 [expr {$x - 0.13}] $a_low [expr {$x + 0.13}] [expr {$a_low + $band}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {$b_high - $band}] [expr {$x + 0.13}] $b_high
        }
    }

    set cells($name) [dict create box [cell_box] \
        a [expr {$a_low + $band / 2.0}] b [expr {$b_high - $band / 2.0}] \
        gate [expr {$top + 0.31}] ring [expr {-$top - 0.785}] \
        span [expr {$half_gates + 0.145}]]
    save $name
}

# Draw a generic res_high_po at the schematic width
# The fixed-width procedure draws any width given in its dictionary, and only
# a width other than the fixed ones extracts as the generic device, whose
# model makes thermal noise.
proc draw_resistor {name w l} {
    global cells
    load $name -silent
    set p [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
    dict set p w $w
    dict set p l $l
    sky130::sky130_fd_pr__res_high_po_5p73_draw $p
    set cells($name) [dict create box [cell_box] \
        top [expr {$l / 2.0 + 1.0}] bottom [expr {-$l / 2.0 - 1.0}]]
    save $name
}

# Build the device cells
# Only the tails carry m1 on their rings, which ties the substrate to vss in
# metal. The other rings reach vss through the substrate.
puts "mixers: drawing the devices"
dict with size {
    draw_mos mixers_in sky130_fd_pr__nfet_01v8_lvt [expr {[dict get $in w] / 2.0}] \
        [dict get $in l] [expr {[dict get $in nf] / 2}] 0
    draw_mos mixers_tail sky130_fd_pr__nfet_01v8 [dict get $tail w] \
        [dict get $tail l] [dict get $tail nf] 1
    draw_mos mixers_on sky130_fd_pr__nfet_01v8_lvt [dict get $on w] \
        [dict get $on l] [dict get $on nf] 0
    draw_mos mixers_dump sky130_fd_pr__nfet_01v8_lvt [dict get $dump w] \
        [dict get $dump l] [dict get $dump nf] 0
    draw_resistor mixers_deg [dict get $deg w] [dict get $deg l]
    draw_resistor mixers_load [dict get $load w] [dict get $load l]
    set tail_degenerated [expr {[dict get $tail_deg l] > 0}]
    if {$tail_degenerated} {
        draw_resistor mixers_tail_deg [dict get $tail_deg w] [dict get $tail_deg l]
    }
}

# Rows from the bottom, each cell with its terminal taps
# A tap is {terminal column net directions}, the column relative to the cell
# centre and mirrored for the cells marked so. Terminal a holds the even
# stripes, b the odd ones. Directions name the channels that the tap reaches.
set dummy_deg {mixers_deg 0 {{top -2 vss up} {bottom -2 vss up}}}
set dummy_load {mixers_load 0 {{top -2 vss down} {bottom -2 vss down}}}
proc deg {net_top net_bottom flip} {
    return [list mixers_deg $flip [list [list top -3 $net_top up] [list bottom 3 $net_bottom up]]]
}
proc tail_deg {net flip} {
    return [list mixers_tail_deg $flip [list [list top -3 $net up] {bottom 3 vss up}]]
}
proc tail {net source flip} {
    return [list mixers_tail $flip [list [list a -2.4 $source down] [list b 0 $net {down up}] \
        {gate 2.4 nbias down} {ring -3.2 vss down}]]
}
proc in_low {source drain gate} {
    return [list mixers_in 0 [list [list a -2.4 $source {down up}] [list b -0.8 $drain up] \
        [list gate 0.8 $gate up]]]
}
proc in_high {source drain gate} {
    return [list mixers_in 0 [list [list a -1.6 $source down] [list b 2.4 $drain {down up}] \
        [list gate 1.6 $gate down]]]
}
proc commutator {kind drain out lo flip} {
    return [list mixers_$kind $flip [list [list a -0.8 $drain down] [list gate 0 $lo down] \
        [list b 0.8 $out up]]]
}
proc load_resistor {out flip} {
    return [list mixers_load $flip [list [list bottom -4 $out down] [list top 2 vdd up]]]
}

set sources {vss vss vss vss}
set resistors [list [deg s0_p s0_n 0] [deg s1_p s1_n 1]]
set tracks_low {vss nbias s0_p s1_p s0_n s1_n}
if {$tail_degenerated} {
    set sources {t0_p t1_p t1_n t0_n}
    set resistors [list [tail_deg t0_p 0] [tail_deg t1_p 0] {*}$resistors \
        [tail_deg t1_n 1] [tail_deg t0_n 1]]
    lappend tracks_low t0_p t1_p t1_n t0_n
}
lassign $sources source0_p source1_p source1_n source0_n
set rows [list \
    [list $dummy_deg {*}$resistors $dummy_deg] \
    [list [tail s0_p $source0_p 0] [tail s1_p $source1_p 0] [tail s1_n $source1_n 1] \
        [tail s0_n $source0_n 1]] \
    [list [in_low s0_p d0_p in_p] [in_low s0_n d0_n in_n] [in_low s1_p d1_p in_p] \
        [in_low s1_n d1_n in_n]] \
    [list [in_high s1_n d1_n in_n] [in_high s1_p d1_p in_p] [in_high s0_n d0_n in_n] \
        [in_high s0_p d0_p in_p]] \
    [list [commutator dump d0_p out0_p lo0_n 0] [commutator dump d1_p out1_p lo1_n 0] \
        [commutator on d0_p out0_n lo0_p 0] [commutator on d1_p out1_n lo1_p 0] \
        [commutator dump d0_p out0_n lo0_n 0] [commutator dump d1_p out1_n lo1_n 0] \
        [commutator dump d0_n out0_p lo0_n 1] [commutator dump d1_n out1_p lo1_n 1] \
        [commutator on d0_n out0_p lo0_p 1] [commutator on d1_n out1_p lo1_p 1] \
        [commutator dump d0_n out0_n lo0_n 1] [commutator dump d1_n out1_n lo1_n 1]] \
    [list $dummy_load [load_resistor out0_p 0] [load_resistor out1_p 0] \
        [load_resistor out1_n 1] [load_resistor out0_n 1] $dummy_load]]

# Channels between the rows, tracks from the bottom
set channels [list \
    $tracks_low \
    {s0_p s1_p s0_n s1_n} \
    {s0_p s1_p s0_n s1_n in_p in_n d0_p d1_p d0_n d1_n} \
    {d0_p d1_p d0_n d1_n lo0_n lo1_n lo0_p lo1_p} \
    {out0_p out1_p out0_n out1_n vss} \
    {vdd}]

# Place the rows, each centred on x = 0
puts "mixers: placing [llength $rows] rows"
load mixers -silent
set y 0.0
set placed {}
set row_y {}
set width 0.0
for {set row 0} {$row < [llength $rows]} {incr row} {
    set cells_in_row [lindex $rows $row]
    set row_width [expr {-$cell_gap}]
    set row_height 0.0
    foreach entry $cells_in_row {
        lassign [dict get $cells([lindex $entry 0]) box] x1 y1 x2 y2
        set row_width [expr {$row_width + $x2 - $x1 + $cell_gap}]
        set row_height [expr {max($row_height, $y2 - $y1)}]
    }
    set width [expr {max($width, $row_width)}]
    set x [expr {-$row_width / 2.0}]
    set centre_y [grid [expr {$y + $row_height / 2.0}]]
    foreach entry $cells_in_row {
        lassign $entry name flip taps
        lassign [dict get $cells($name) box] x1 y1 x2 y2
        set centre_x [grid [expr {$x - $x1}]]
        box values 0 0 0 0
        getcell $name child 0 0 parent [um $centre_x] [um $centre_y]
        lappend placed [list $name $flip $taps $centre_x $centre_y $row]
        set x [expr {$x + $x2 - $x1 + $cell_gap}]
    }
    lappend row_y [list $y [expr {$y + $row_height}]]
    set y [expr {$y + $row_height}]
    if {$row < [llength $channels]} {
        set tracks [llength [lindex $channels $row]]
        set y [expr {$y + $track_pitch * ($tracks + 1)}]
    }
}
set left [grid [expr {-$width / 2.0 - 2.0}]]
set right [grid [expr {$width / 2.0 + 2.0}]]

proc track_y {channel net} {
    global channels row_y track_pitch
    set index [lsearch -exact [lindex $channels $channel] $net]
    if {$index < 0} {
        error "net $net has no track in channel $channel"
    }
    return [expr {[lindex $row_y $channel 1] + $track_pitch * ($index + 1)}]
}

# Step from m1 to m3 at one point, with the m3 via offset by dy
proc stack {x y dy} {
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {min($y, $y + $dy) - 0.2}] \
        [expr {$x + 0.2}] [expr {max($y, $y + $dy) + 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$y + $dy - 0.15}] [expr {$x + 0.15}] [expr {$y + $dy + 0.15}]
    return [expr {$y + $dy}]
}

# Draw every tap: vias at the cell, an m3 column, and vias onto the tracks
puts "mixers: wiring"
set columns {}
set landings {}
foreach cell $placed {
    lassign $cell name flip taps centre_x centre_y row
    set info $cells($name)
    foreach tap $taps {
        lassign $tap terminal column net directions
        if {$flip} {
            set column [expr {-$column}]
        }
        set x [grid [expr {$centre_x + $column}]]
        set ends {}
        switch $terminal {
            a - b {
                set yv [expr {$centre_y + [dict get $info $terminal]}]
                rect metal2 [expr {$x - 0.2}] [expr {$yv - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.2}]
                rect via2 [expr {$x - 0.15}] [expr {$yv - 0.15}] [expr {$x + 0.15}] [expr {$yv + 0.15}]
                lappend ends $yv
            }
            gate {
                set offset [dict get $info gate]
                set span [dict get $info span]
                if {abs($column) > $span - 0.13} {
                    error "gate column $column of $name lies off its strip"
                }
                lappend ends [stack $x [expr {$centre_y + $offset}] 0.5]
                lappend ends [stack $x [expr {$centre_y - $offset}] -0.5]
            }
            ring {
                lappend ends [stack $x [expr {$centre_y + [dict get $info ring]}] -0.5]
            }
            top - bottom {
                lappend ends [stack $x [expr {$centre_y + [dict get $info $terminal]}] 0.5]
            }
        }
        foreach direction $directions {
            set channel [expr {$direction eq "up" ? $row : $row - 1}]
            set yt [track_y $channel $net]
            rect via2 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
            lappend ends $yt
            lappend landings [list $channel $net $x]
        }
        set low [expr {[tcl::mathfunc::min {*}$ends] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$ends] + 0.2}]
        rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
        lappend columns [list $net $x $low $high]
    }
}

# Join the two vss tracks at the left edge
set vss_low [track_y 0 vss]
set vss_high [track_y 4 vss]
set x [expr {$left + 0.5}]
foreach yt [list $vss_low $vss_high] {
    rect via2 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    lappend landings [list [expr {$yt == $vss_low ? 0 : 4}] vss $x]
}
rect metal3 [expr {$x - 0.2}] [expr {$vss_low - 0.2}] [expr {$x + 0.2}] [expr {$vss_high + 0.2}]
lappend columns [list vss $x [expr {$vss_low - 0.2}] [expr {$vss_high + 0.2}]]

# Stop on m3 columns of different nets that come too close
set collisions 0
foreach first $columns {
    foreach second $columns {
        lassign $first net1 x1 low1 high1
        lassign $second net2 x2 low2 high2
        if {$net1 ne $net2 && $x1 < $x2 + 0.001 && $x2 - $x1 < $column_pitch - 0.001 &&
                $low1 < $high2 + 0.3 && $low2 < $high1 + 0.3} {
            puts "mixers: m3 columns of $net1 and $net2 collide at x = $x1 and $x2"
            incr collisions
        }
    }
}
if {$collisions > 0} {
    puts "mixers: $collisions collisions, nothing written"
    exit 1
}

# Draw the tracks; ports run out to the edge, lo1 to the right
set ports {in_p in_n lo0_p lo0_n lo1_p lo1_n out0_p out0_n out1_p out1_n nbias vdd vss}
for {set channel 0} {$channel < [llength $channels]} {incr channel} {
    foreach net [lindex $channels $channel] {
        set xs {}
        foreach landing $landings {
            lassign $landing landing_channel landing_net x
            if {$landing_channel == $channel && $landing_net eq $net} {
                lappend xs $x
            }
        }
        if {[llength $xs] == 0} {
            error "track $net in channel $channel has no taps"
        }
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set labelled [expr {[lsearch -exact $ports $net] >= 0 &&
            ($net ne "vss" || $channel == 0)}]
        if {$labelled} {
            if {[string match lo1_* $net]} {
                set high $right
            } else {
                set low $left
            }
        }
        set yt [track_y $channel $net]
        rect metal2 $low [expr {$yt - 0.25}] $high [expr {$yt + 0.25}]
        if {$labelled} {
            set end [expr {[string match lo1_* $net] ? $high - 0.5 : $low + 0.5}]
            box values [um [expr {$end - 0.25}]] [um [expr {$yt - 0.25}]] \
                [um [expr {$end + 0.25}]] [um [expr {$yt + 0.25}]]
            label $net center metal2
        }
    }
}

# Write the cell
save mixers
gds write mixers.gds
puts "mixers: [format %.1f [expr {$right - $left}]] um by [format %.1f $y] um"
quit -noprompt
