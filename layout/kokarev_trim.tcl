# Kokarev trim ladder layout

# set the device sizes (um): total width, length, fingers per device
# They are the sizes of cells/kokarev_trim.spice, whose comments give the reason for each;
# LVS holds the two together.
array set size {
    switch   {w 0.3 l 0.25 fingers 1}
    inverter {w 0.5 l 1   fingers 1}
}
set bar_width 0.5
set base_length 99.71
set base_count 25
set step_length 21.16
set step_count 15

# set the filter capacitor xfilter, one square cap_cmim (um)
set cap_side 52

# space the bars, the tap channel and the tree
# The base bars lie 0.18 um apart, the kit's least GatPoly space, as the bars of the drawn
# resistors do. The tree keeps its first row at twice the step pitch.
set base_pitch 0.68
set step_pitch 1.15
set row_pitch 3.4
set track_pitch 0.6

source layout/common.tcl

# label an inner net, so that the extraction keeps its name
proc net_label {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

# draw a port's Metal3 stub from x to the right edge, labelled at its end
proc stub {net x y width right} {
    set half [expr {$width / 2.0}]
    rect m3 $x [expr {$y - $half}] $right [expr {$y + $half}]
    port_label $net m3 $right $y
}

# find the centre of a bar's head contact
proc head_y {y length side} {
    return [expr {$y + $side * ($length / 2.0 + 0.24)}]
}

# draw one rppd bar from the kit's generator, centred on x y
proc bar {length x y} {
    global bar_width
    place [generate rppd w $bar_width l $length nx 1 m 1 bar 0 guard 0 vias 0 doports 0] $x $y
}

# place a generated bar lying along x, centred on x y
proc lying_bar {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell 90 child 0 0
}

# join a gate finger's contact on one side to a horizontal Metal1 line
proc gate_line {name j side y} {
    set x [gate_x $name $j]
    rect m1 [expr {$x - 0.15}] [bar_y $name $side] [expr {$x + 0.15}] $y
}

# widen a gate finger's unused contact outwards, which alone is below the Metal1 area
proc spare_contact {name j side} {
    set x [gate_x $name $j]
    set y [bar_y $name $side]
    set sign [expr {$j == 0 ? -1 : 1}]
    rect m1 [expr {$x + $sign * 0.35}] [expr {$y - 0.08}] [expr {$x - $sign * 0.23}] [expr {$y + 0.08}]
}

# widen the Metal1 pad that the kit's generator puts under a switch column's Via1
# At w=0.3 the pad is 0.3 x 0.21 um, below the Metal1 area; it grows sideways, since the gate
# contact bars lie 0.18 um above and below it.
proc column_pad {name k} {
    set x [column_x $name $k]
    set y [device $name y]
    rect m1 [expr {$x - 0.21}] [expr {$y - 0.11}] [expr {$x + 0.21}] [expr {$y + 0.11}]
}

# run a source or drain column on Metal2 to y, where Via1 lands it on Metal1
proc column_down {name k y} {
    column_metal $name $k
    set x [column_x $name $k]
    vwire m2 $x [device $name y] $y 0.2
    via 1 $x $y
}

# draw the trim ladder
proc draw {} {
    global size bar_width base_length base_count step_length step_count cap_side
    global base_pitch step_pitch row_pitch track_pitch

    load kokarev_trim -silent
    # The kit's resistor generator needs a box, and says so on stderr without one.
    box values 0 0 0 0

    # place the base bars along x, unit 0 at the top next to the steps, a dummy on each end
    # The string enters unit 0 at its west head from tap_00, turns at alternate ends and leaves
    # the last unit at its east head to vss.
    set rail_y 0.2
    set spine_x 0.2
    set slots [expr {$base_count + 2}]
    set head_west [expr {$spine_x + 0.65}]
    set base_x [expr {$head_west + $base_length / 2.0 + 0.28}]
    set head_east [expr {$base_x + $base_length / 2.0 + 0.28}]
    set east_x [expr {$head_east + 0.6}]
    set right [expr {$east_x + 0.5}]
    set lying [generate rppd w $bar_width l $base_length nx 1 m 1 bar 0 guard 0 vias 0 doports 0]
    for {set slot 0} {$slot < $slots} {incr slot} {
        set slot_y($slot) [expr {0.85 + $slot * $base_pitch}]
        lying_bar $lying $base_x $slot_y($slot)
    }
    for {set unit 0} {$unit < $base_count - 1} {incr unit} {
        set x [expr {$unit % 2 == 0 ? $head_east : $head_west}]
        set upper [expr {$base_count - $unit}]
        rect m1 [expr {$x - 0.145}] $slot_y([expr {$upper - 1}]) [expr {$x + 0.145}] $slot_y($upper)
    }

    # lay the vss rail along the bottom, the spine up the west end and a column up the east end
    set top_slot [expr {$slots - 1}]
    hwire m2 $rail_y $spine_x $east_x 0.4
    vwire m2 $east_x $rail_y $slot_y($top_slot) 0.3
    via 1 $head_east $slot_y(1)
    hwire m2 $slot_y(1) $head_east $east_x

    # tie both heads of each base dummy to vss
    foreach slot [list 0 $top_slot] {
        via 1 $head_west $slot_y($slot)
        hwire m2 $slot_y($slot) $spine_x $head_west
        via 1 $head_east $slot_y($slot)
        hwire m2 $slot_y($slot) $head_east $east_x
    }

    # place the steps with a dummy at each end, every bar the same way up
    # Bar k runs from tap k at its bottom to tap k + 1 at its top. Its bottom joins the tap
    # line in the gap on its left and its top the line in the gap on its right, so every
    # step sees the same lines around it.
    # The steps start 1 um above the base, which keeps the two EXTBlock boxes 0.31 um apart or
    # more (EXTB.b).
    set step_y [expr {$slot_y($top_slot) + 1.0 + $step_length / 2.0 + 0.43}]
    set step_top [head_y $step_y $step_length 1]
    set step_bottom [head_y $step_y $step_length -1]
    for {set k -1} {$k <= $step_count} {incr k} {
        set step_x($k) [expr {$spine_x + ($k + 1.5) * $step_pitch}]
        bar $step_length $step_x($k) $step_y
    }
    set taps {}
    for {set k 0} {$k < $step_count} {incr k} {
        lappend taps [format tap_%02d $k]
    }
    lappend taps vtop
    for {set k 0} {$k < $step_count} {incr k} {
        via 1 $step_x($k) $step_bottom
        hwire m2 $step_bottom [expr {$step_x($k) - $step_pitch / 2.0}] $step_x($k)
        via 1 $step_x($k) $step_top
        hwire m2 $step_top $step_x($k) [expr {$step_x($k) + $step_pitch / 2.0}]
    }

    # tie both dummies to vss, the left one to the spine and the right one to a line of its own
    # The right line also joins the tree's tie strips to vss.
    set dummy_line [expr {$step_x($step_count) + $step_pitch / 2.0}]
    foreach y [list $step_bottom $step_top] {
        via 1 $step_x(-1) $y
        hwire m2 $y $spine_x $step_x(-1)
        via 1 $step_x($step_count) $y
        hwire m2 $y $step_x($step_count) $dummy_line
    }

    # open the tap channel beside the steps, one Metal3 track a tap from tap_00 up
    for {set tap 0} {$tap <= $step_count} {incr tap} {
        set track_y($tap) [expr {$step_bottom + 0.6 + $tap * $track_pitch}]
    }

    # place the switch rows right of the steps, above the channel, each pair sharing its drain
    # In row r, pair p picks between two nodes of the row below: its left finger, on trimRb,
    # passes the lower and its right finger, on trimR, the upper. Each row is centred on
    # the pairs it reads, so every link is a short Metal2 jog.
    set row_y(0) [expr {$track_y($step_count) + 2.4}]
    for {set row 1} {$row < 4} {incr row} {
        set row_y($row) [expr {$row_y(0) + $row * $row_pitch}]
    }
    for {set pair 0} {$pair < 8} {incr pair} {
        set pair_x(0,$pair) [expr {$dummy_line + 2.0 + 2 * $pair * $step_pitch}]
    }
    for {set row 1} {$row < 4} {incr row} {
        set below [expr {$row - 1}]
        for {set pair 0} {$pair < (8 >> $row)} {incr pair} {
            set pair_x($row,$pair) [expr {($pair_x($below,[expr {2 * $pair}]) + $pair_x($below,[expr {2 * $pair + 1}])) / 2.0}]
        }
    }
    for {set row 0} {$row < 4} {incr row} {
        for {set pair 0} {$pair < (8 >> $row)} {incr pair} {
            mos s$row.$pair nmos switch $pair_x($row,$pair) $row_y($row) 2
            foreach column {0 1 2} {
                column_pad s$row.$pair $column
            }
        }
    }

    # run each tap line along its gap to its track, and the track to its switch in the first row
    # Tap 0 comes up from the base's top unit, and vtop goes on past the tree to its riser.
    set riser_x [expr {$pair_x(0,7) + 2.475}]
    for {set tap 0} {$tap <= $step_count} {incr tap} {
        set pair [expr {$tap / 2}]
        set column [expr {$tap % 2 == 0 ? 0 : 2}]
        set gap_x [expr {$step_x($tap) - $step_pitch / 2.0}]
        set y $track_y($tap)
        set bottom [expr {$tap == $step_count ? $y : $step_bottom}]
        set top [expr {$tap == 0 ? $y : $step_top}]
        if {$tap == 0} {
            set bottom $slot_y($base_count)
            via 1 $head_west $bottom
            hwire m2 $bottom $head_west $gap_x
        }
        set x [column_x s0.$pair $column]
        vwire m2 $gap_x $bottom $top 0.2
        via 2 $gap_x $y
        hwire m3 $y $gap_x [expr {$tap == $step_count ? $riser_x : $x}]
        via 2 $x $y
        vwire m2 $x $y $row_y(0) 0.2
        if {$tap < $step_count} {
            net_label [lindex $taps $tap] m2 $gap_x [expr {($bottom + $top) / 2.0}]
        }
    }

    # shield the tap channel from trim0b, which runs above it
    set shield_y [expr {$row_y(0) - 1.75}]
    hwire m1 $shield_y $dummy_line [expr {[column_x s0.7 2] + 0.5}] 0.3
    via 1 $dummy_line $shield_y

    # link each row's drains to the sources of the row above, across the tie strip between
    for {set row 1} {$row < 4} {incr row} {
        set below [expr {$row - 1}]
        set link_y [expr {$row_y($below) + $row_pitch / 2.0}]
        for {set pair 0} {$pair < (8 >> $row)} {incr pair} {
            foreach column {0 2} half {0 1} {
                set from s$below.[expr {2 * $pair + $half}]
                set to s$row.$pair
                set x1 [column_x $from 1]
                set x2 [column_x $to $column]
                vwire m2 $x1 $row_y($below) $link_y 0.2
                hwire m2 $link_y $x1 $x2 0.3
                vwire m2 $x2 $link_y $row_y($row) 0.2
                net_label [format sel%d_%d $below [expr {2 * $pair + $half}]] m2 [expr {($x1 + $x2) / 2.0}] $link_y
            }
        }
    }

    # place the bit inverters at the right end of their rows, the PMOS in one n-well
    set nmos_x [expr {$riser_x + 1.3}]
    set stack_x [expr {$nmos_x + 1.3}]
    set well_left [expr {$nmos_x + 1.5}]
    set pmos_x [expr {$well_left + 1.2}]
    set ntap_x [expr {$pmos_x + 1.48}]
    set well_right [expr {$ntap_x + 0.52}]
    for {set row 0} {$row < 4} {incr row} {
        mos invn$row nmos inverter $nmos_x $row_y($row) 1
        mos invp$row pmos inverter $pmos_x $row_y($row) 1
    }

    # draw each row's two gate lines: trimR above, trimRb below
    # Every pair's right finger takes the line above and its left finger the line below.
    # The lines run right to the inverter, which drives trimRb from trimR.
    for {set row 0} {$row < 4} {incr row} {
        set high [expr {$row_y($row) + 1.1}]
        set low [expr {$row_y($row) - 1.1}]
        set first [gate_x s$row.0 0]
        hwire m1 $high [gate_x s$row.0 1] $pmos_x 0.2
        hwire m1 $low $first [column_x invp$row 0] 0.2
        for {set pair 0} {$pair < (8 >> $row)} {incr pair} {
            gate_line s$row.$pair 1 1 $high
            gate_line s$row.$pair 0 -1 $low
            spare_contact s$row.$pair 0 1
            spare_contact s$row.$pair 1 -1
        }
        gate_line invn$row 0 1 $high
        gate_line invp$row 0 1 $high
        column_down invn$row 0 $low
        column_down invp$row 0 $low
        net_label trim${row}b m1 [expr {([column_x invn$row 0] + [column_x invp$row 0]) / 2.0}] $low

        # take the inverter sources to their ties: vss above, vdd on the right
        column_down invn$row 1 [expr {$row_y($row) + $row_pitch / 2.0}]
        column_metal invp$row 1
        vwire m2 [column_x invp$row 1] [expr {$row_y($row) - 0.3}] [expr {$row_y($row) + 0.3}] 0.3
        hwire m1 $row_y($row) [column_x invp$row 1] $ntap_x 0.3
    }

    # tie the substrate between and above the rows, joined to the line right of the steps
    # The strips start clear of the line, which keeps their diffusion more than 0.4 um from the
    # right step dummy (Sal.c + Sal.d).
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {$row_y($row) + $row_pitch / 2.0}]
        tie_strip ptap $y [expr {$dummy_line + 0.35}] [expr {$well_left - 0.5}]
        hwire m1 $y $dummy_line [expr {$dummy_line + 0.35}] 0.36
        via 1 $dummy_line $y
    }

    # cover the PMOS with one n-well, tied on the right from the vdd port up
    set vdd_y [expr {$row_y(0) - 1.7}]
    set well_bottom [expr {$vdd_y - 0.7}]
    set well_top [expr {$row_y(3) + 1.2}]
    rect nwell $well_left $well_bottom $well_right $well_top
    rect nsd [expr {$ntap_x - 0.18}] [expr {$vdd_y - 0.3}] [expr {$ntap_x + 0.18}] [expr {$row_y(3) + 0.3}]
    rect m1 [expr {$ntap_x - 0.18}] [expr {$vdd_y - 0.3}] [expr {$ntap_x + 0.18}] [expr {$row_y(3) + 0.3}]
    rect nsc [expr {$ntap_x - 0.08}] [expr {$vdd_y - 0.2}] [expr {$ntap_x + 0.08}] [expr {$row_y(3) + 0.2}]

    # run vref from the last switch up to its port, above the top tie strip
    set trim_y [expr {$row_y(3) + 1.1}]
    set vss_y [expr {$trim_y + 2.8}]
    set vref_y [expr {$vss_y + 2.75}]
    set vtop_y [expr {$vref_y + 2.0}]
    set x [column_x s3.0 1]
    vwire m2 $x $row_y(3) $vref_y 0.2
    via 2 $x $vref_y

    # run vtop from its track up the right of the tree to its port
    via 2 $riser_x $track_y($step_count)
    vwire m2 $riser_x $track_y($step_count) $vtop_y 0.3
    via 2 $riser_x $vtop_y

    # bring the trim pins and vdd in on Metal3
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {$row_y($row) + 1.1}]
        via 1 $stack_x $y 0.4
        via 2 $stack_x $y 0.4
        stub trim$row [expr {$stack_x - 0.2}] $y 0.5 $right
    }
    via 1 $ntap_x $vdd_y 0.4
    via 2 $ntap_x $vdd_y 0.4
    stub vdd [expr {$ntap_x - 0.2}] $vdd_y 2.0 $right

    # run the spine and the line right of the steps up to the vss port, between the analog and
    # digital pins
    vwire m2 $spine_x $rail_y $vss_y 0.3
    via 2 $spine_x $vss_y
    vwire m2 $dummy_line $rail_y $vss_y 0.3
    via 2 $dummy_line $vss_y
    stub vss [expr {$spine_x - 0.15}] $vss_y 2.0 $right
    stub vref [expr {[column_x s3.0 1] - 0.15}] $vref_y 0.5 $right
    stub vtop [expr {$riser_x - 0.15}] $vtop_y 0.5 $right

    # place the filter over the east of the base, vss on its Metal5 plate
    # The top plate comes out on TopMetal1 to a Metal5 island right of the plate, and down
    # to the vtop pin.
    set cap [generate cap_cmim w $cap_side l $cap_side wmax 75 lmax 75 doports 0]
    set plate [expr {$cap_side / 2.0 + 0.6}]
    set island [expr {$right - 1.8}]
    set cap_x [expr {$island - 0.6 - $plate}]
    place $cap $cap_x [expr {0.4 + $plate}]
    foreach offset {-12 0 12} {
        via 3 [expr {$cap_x + $offset}] $vss_y 0.4
        via 4 [expr {$cap_x + $offset}] $vss_y 0.4
    }
    set top_via [expr {$island + 1.1}]
    via 3 [expr {$island + 0.3}] $vtop_y 0.4
    via 4 [expr {$island + 0.3}] $vtop_y 0.4
    rect m5 $island [expr {$vtop_y - 0.5}] [expr {$island + 1.6}] [expr {$vtop_y + 0.5}]
    rect via5 [expr {$top_via - 0.31}] [expr {$vtop_y - 0.31}] [expr {$top_via + 0.31}] [expr {$vtop_y + 0.31}]
    rect m6 [expr {$cap_x + $plate - 2.0}] [expr {$vtop_y - 0.9}] [expr {$top_via + 0.63}] [expr {$vtop_y + 0.9}]

    # add the EXTBlock that Magic leaves out of the rppd bars, over each group of bars
    # Reading the GDS back, Magic and the kit's LVS find an rppd only under EXTBlock.
    set reach [expr {$base_length / 2.0 + 0.61}]
    set blocks [list [expr {$base_x - $reach}] [expr {$slot_y(0) - 0.43}] \
        [expr {$base_x + $reach}] [expr {$slot_y($top_slot) + 0.43}]]
    foreach {x1 x2 y1 y2} [list \
            $step_x(-1) $step_x($step_count) [expr {$step_bottom - 0.19}] [expr {$step_top + 0.19}]] {
        lappend blocks [expr {$x1 - 0.43}] [expr {$y1 - 0.18}] [expr {$x2 + 0.43}] [expr {$y2 + 0.18}]
    }
    units microns
    property MASKHINTS_EXTBLOCK $blocks
    units internal

    select top cell
    set corners {}
    foreach value [select bbox] {
        lappend corners [format %.3f [expr {$value * 0.005}]]
    }
    puts "block: $corners um"
}

set port_order {vdd vss vtop vref trim3 trim2 trim1 trim0}

if {[catch {
    draw
    write_gds build/layout/kokarev_trim.gds
}]} {
    puts stderr "layout error: $::errorInfo"
    exit 1
}
quit -noprompt
