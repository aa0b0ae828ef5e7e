# Kokarev resistors layout

# set the unit bar (um), as in cells/kokarev_resistors.spice, whose comments give the reasons
set unit_w 0.5
set unit_l 100.68

# stack the bars at the GatPoly space (Gat.b, 0.18 um)
set bar_pitch 0.68

# order the bars from the bottom: a for Rsa, b for Rsb, r for Rb, d for a dummy on vss
# The 100 units are mirrored about the middle, so Rsa, Rsb and Rb share one centroid. Rsa
# and Rsb alternate in ABBA groups, which also balances a gradient's second moment, and the
# eight Rb units lie every 12 or 13 bars. Two dummies close each end.
set lower_half "abbaabrbaabbaabbaarbbaabbaabbaarbbaabbaabbarabbaab"
set bar_order "dd${lower_half}[string reverse $lower_half]dd"

# space the Metal2 columns of the channels at both ends of the bars
set column_pitch 0.5

source layout/common.tcl

# find a bar's centre line
proc slot_y {slot} {
    global bar_bottom bar_pitch
    return [expr {$bar_bottom + $slot * $bar_pitch}]
}

# find the slots of one resistor's units, from the top down
proc chain_slots {letter} {
    global bar_order
    set slots {}
    for {set slot [expr {[string length $bar_order] - 1}]} {$slot >= 0} {incr slot -1} {
        if {[string index $bar_order $slot] eq $letter} {
            lappend slots $slot
        }
    }
    return $slots
}

# run a bar's head to a column: Metal1 from the contact, Via1 onto the column
proc head_to {slot side column_x} {
    global head_x
    set y [slot_y $slot]
    set x [expr {$head_x($side) - $side * 0.08}]
    rect m1 $x [expr {$y - 0.15}] [expr {$column_x + $side * 0.15}] [expr {$y + 0.15}]
    via 1 $column_x $y
}

# draw a port stub on Metal3 from a column to the right edge
proc stub {y x width} {
    global right
    rect m3 [expr {$x - 0.15}] [expr {$y - $width / 2.0}] $right [expr {$y + $width / 2.0}]
}

# draw the resistors
proc draw {} {
    global unit_w unit_l bar_pitch bar_order column_pitch bar_bottom head_x right

    load kokarev_resistors -silent
    box values 0 0 0 0

    # set the rows: vss strip and stub at the bottom, vq2 stub above it, then the bars
    set strip_low 1.0
    set vq2_y 3.75
    set bar_bottom 2.6
    set slots [string length $bar_order]
    set bar_top [slot_y [expr {$slots - 1}]]
    set va_y [expr {$bar_top - 0.4}]
    set strip_high [expr {$bar_top + 1.7}]
    set vb_y $strip_high

    # set the columns: west (outer to inner) vss, Rb, Rsb, Rsa; east (inner to outer) Rsa, Rsb, Rb
    set poly_reach [expr {$unit_l / 2.0 + 0.43}]
    set west(d) 0.45
    set west(r) [expr {$west(d) + $column_pitch}]
    set west(b) [expr {$west(r) + $column_pitch}]
    set west(a) [expr {$west(b) + $column_pitch}]
    set centre [expr {$west(a) + 0.45 + $poly_reach}]
    set east(a) [expr {$centre + $poly_reach + 0.58}]
    set east(b) [expr {$east(a) + $column_pitch}]
    set east(r) [expr {$east(b) + $column_pitch}]
    set right [expr {$east(r) + 0.55}]
    set head_x(-1) [expr {$centre - $unit_l / 2.0 - 0.28}]
    set head_x(1) [expr {$centre + $unit_l / 2.0 + 0.28}]
    puts "bars: $slots rppd w=$unit_w l=$unit_l, [format %.2f [expr {2 * $poly_reach}]] x [format %.2f [expr {$bar_top - $bar_bottom + $unit_w}]] um"

    # place the bars, lying along x
    set bar [generate rppd w $unit_w l $unit_l bar 0 guard 0 vias 0 doports 0]
    for {set slot 0} {$slot < $slots} {incr slot} {
        box values [um $centre] [um [slot_y $slot]] [um $centre] [um [slot_y $slot]]
        getcell $bar 90 child 0 0
    }

    # chain each resistor's units in series, top down, alternately on the east and west
    # The first unit starts on the east, and an even count ends there too.
    foreach letter {a b r} {
        set chain [chain_slots $letter]
        set count [llength $chain]
        for {set k 0} {$k < $count - 1} {incr k} {
            set side [expr {$k % 2 == 0 ? -1 : 1}]
            set x [expr {$side < 0 ? $west($letter) : $east($letter)}]
            set upper [lindex $chain $k]
            set lower [lindex $chain [expr {$k + 1}]]
            head_to $upper $side $x
            head_to $lower $side $x
            vwire m2 $x [slot_y $upper] [slot_y $lower] 0.2
        }
        set first($letter) [lindex $chain 0]
        set last($letter) [lindex $chain end]
        head_to $first($letter) 1 $east($letter)
        head_to $last($letter) 1 $east($letter)
    }

    # run the ends of the chains to the ports on the east
    vwire m2 $east(a) [slot_y $first(a)] $va_y 0.2
    via 2 $east(a) $va_y
    stub $va_y $east(a) 0.5
    # Neighbouring pads of one net are joined, since two pads side by side are too close.
    foreach letter {b r} {
        vwire m2 $east($letter) [slot_y $first($letter)] $vb_y 0.2
        via 2 $east($letter) $vb_y
    }
    hwire m2 $vb_y $east(b) $east(r)
    stub $vb_y $east(b) 0.5
    vwire m2 $east(r) [slot_y $last(r)] $vq2_y 0.2
    via 2 $east(r) $vq2_y
    stub $vq2_y $east(r) 0.5
    foreach letter {a b} {
        vwire m2 $east($letter) [slot_y $last($letter)] $strip_low 0.2
        via 1 $east($letter) $strip_low
    }
    hwire m2 $strip_low $east(a) $east(b)
    via 2 $east(a) $strip_low
    stub $strip_low $east(a) 2.0

    # tie the substrate below and above the bars, joined by the outer west column
    tie_strip ptap $strip_low 0.03 [expr {$east(b) + 0.3}]
    tie_strip ptap $strip_high 0.03 [expr {$east(b) + 0.3}]
    vwire m2 $west(d) $strip_low $strip_high 0.2
    via 1 $west(d) $strip_low
    via 1 $west(d) $strip_high

    # tie both heads of each dummy to the strip beyond it
    foreach side {-1 1} {
        rect m1 [expr {$head_x($side) - 0.15}] $strip_low [expr {$head_x($side) + 0.15}] [slot_y 1]
        rect m1 [expr {$head_x($side) - 0.15}] [slot_y [expr {$slots - 2}]] \
            [expr {$head_x($side) + 0.15}] $strip_high
    }

    # label the ports where their stubs meet the right edge
    port_label va m3 $right $va_y
    port_label vb m3 $right $vb_y
    port_label vq2 m3 $right $vq2_y
    port_label vss m3 $right $strip_low

    select top cell
    puts "block: [select bbox]"

    # add the EXTBlock that Magic leaves out of the rppd bars: the bars' poly and 0.18 um more (Rppd.d)
    # Reading the GDS back, Magic and the kit's LVS find an rppd only under EXTBlock.
    set reach [expr {$poly_reach + 0.18}]
    units microns
    property MASKHINTS_EXTBLOCK [list [expr {$centre - $reach}] [expr {$bar_bottom - $unit_w / 2.0 - 0.18}] \
        [expr {$centre + $reach}] [expr {$bar_top + $unit_w / 2.0 + 0.18}]]
    units internal
}

set port_order {va vb vq2 vss}

if {[catch {
    draw
    write_gds build/layout/kokarev_resistors.gds
}]} {
    puts stderr "layout error: $::errorInfo"
    exit 1
}
quit -noprompt
