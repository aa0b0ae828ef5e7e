# Kokarev core layout

# set the device sizes (um): total width, length, fingers per device
# They are the sizes of cells/kokarev_core.spice and cells/kokarev_amp.spice, whose comments
# give the reason for each; LVS holds the two together.
# The finger counts belong to the drawn patterns (the mirrors over two rows, the pair ABBA),
# so a resize changes w and l only.
array set size {
    mirror   {w 4   l 20 fingers 2}
    bias     {w 1   l 20 fingers 1}
    pair     {w 20  l 5  fingers 2}
    tail     {w 1   l 10 fingers 1}
    enable   {w 2   l 1  fingers 1}
    fold     {w 2   l 20 fingers 1}
    pcascode {w 2   l 2  fingers 1}
    ncascode {w 4   l 2  fingers 1}
    nmirror  {w 0.7 l 56 fingers 1}
}

# set the side of the compensation capacitor xcc, one square cap_cmim (um)
set cap_side 75

# lay out the npn13G2 array
# The array is 21 x 21 devices, row 0 at the top and column 0 at the left, so the
# instance xq_rRRcCC or xd_rRRcCC of the netlist sits in row RR and column CC.
# Q1 is the 3 x 3 group at rows and columns 9 to 11, on qa.
# Q2 is the rest of the inner 15 x 15 (rows and columns 3 to 17), 216 devices on qb.
# The ring three devices wide around the inner block holds 216 dummies. Nine have every
# terminal on vss: the four corners, the four mid-points of the outer edge and row 2
# column 10, the middle of the ring's inner row at the top. The other 207 have
# collector, base and emitter on qa.
set array_side 21
set array_ring 3
set q1_side 3
set vss_dummies {{0 0} {0 20} {20 0} {20 20} {0 10} {10 0} {10 20} {20 10} {2 10}}

# step the kit's npn13G2 by its pSD extent, so neighbours abut
set npn_left 3.35
set npn_bottom 3.33
set npn_pitch_x 6.7
set npn_pitch_y 7.11

# space the Metal3 tracks of the routing channels
set track_pitch 0.6

source layout/common.tcl

# draw the core
proc draw {} {
    global size cap_side array_side array_ring q1_side vss_dummies
    global npn_left npn_bottom npn_pitch_x npn_pitch_y

    # read the kit's npn13G2 and keep its own layers
    gds readonly true
    gds rescale false
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    # Contacts on the npn13G2 rings make Magic's hierarchical check report pSD that the
    # read-only cell holds and Magic would draw otherwise. Each cell is written as drawn.
    cif *hier write disable

    load kokarev_core -silent

    # size the array
    set side $array_side
    set centre [expr {$side / 2}]
    set q1_reach [expr {$q1_side / 2}]
    set width [expr {$side * $npn_pitch_x}]
    set top [expr {($side - 1) * $npn_pitch_y + $npn_bottom + 3.78}]
    set axis [expr {$width / 2.0}]
    puts "array: $side x $side npn13G2, [format %.2f $width] x [format %.2f $top] um"

    # lay a vss mesh of Metal1 over the pSD rings
    for {set c 0} {$c <= $side} {incr c} {
        rect m1 [expr {$c * $npn_pitch_x - 0.6}] -0.6 [expr {$c * $npn_pitch_x + 0.6}] [expr {$top + 0.6}]
    }
    for {set r 0} {$r <= $side} {incr r} {
        rect m1 -0.6 [expr {$r * $npn_pitch_y - 0.6}] [expr {$width + 0.6}] [expr {$r * $npn_pitch_y + 0.6}]
    }

    # place and wire each npn13G2, its column's qa and qb tracks on Metal3
    set qb_bus [expr {$top + 1.6}]
    set qa_bus [expr {$top + 2.6}]
    for {set c 0} {$c < $side} {incr c} {
        set x [expr {$npn_left + $c * $npn_pitch_x}]
        set qa_track [expr {$x + 0.6}]
        set qb_track [expr {$x + 2.3}]
        set inner_column [expr {$c >= $array_ring && $c < $side - $array_ring}]
        for {set r 0} {$r < $side} {incr r} {
            set y [expr {$npn_bottom + ($side - 1 - $r) * $npn_pitch_y}]
            place npn13G2 $x $y

            # contact the ring at its corners and mid-sides
            foreach dx {-2.9 0 2.9} {
                foreach dy {-2.88 0.225 3.33} {
                    if {$dx != 0 || $dy != 0.225} {
                        rect psc [expr {$x + $dx - 0.08}] [expr {$y + $dy - 0.08}] \
                            [expr {$x + $dx + 0.08}] [expr {$y + $dy + 0.08}]
                    }
                }
            }

            # join collector and base on the right
            rect m1 [expr {$x + 0.9}] [expr {$y + 1.01}] [expr {$x + 1.7}] [expr {$y + 1.25}]
            rect m1 [expr {$x + 0.95}] [expr {$y - 1.26}] [expr {$x + 1.7}] [expr {$y - 1.02}]
            rect m1 [expr {$x + 1.4}] [expr {$y - 1.26}] [expr {$x + 1.7}] [expr {$y + 2.1}]

            set inner [expr {$inner_column && $r >= $array_ring && $r < $side - $array_ring}]
            set q1 [expr {abs($r - $centre) <= $q1_reach && abs($c - $centre) <= $q1_reach}]
            set grounded [expr {[lsearch $vss_dummies [list $r $c]] >= 0}]

            # tie the emitter to the mesh on the left
            if {$inner || $grounded} {
                rect m2 [expr {$x - 3.05}] [expr {$y - 0.15}] [expr {$x - 0.9}] [expr {$y + 0.15}]
                via 1 [expr {$x - 2.9}] $y
            }

            # take collector and base to their track, or to the mesh
            if {$grounded && !$inner} {
                rect m1 [expr {$x + 1.7}] [expr {$y - 0.15}] [expr {$x + 2.8}] [expr {$y + 0.15}]
                continue
            }
            set track [expr {$inner && !$q1 ? $qb_track : $qa_track}]
            via 1 [expr {$x + 1.55}] [expr {$y + 1.85}]
            hwire m2 [expr {$y + 1.85}] [expr {$x + 1.55}] $track
            via 2 $track [expr {$y + 1.85}]
            if {!$inner} {
                via 2 $qa_track $y
            }
        }

        # run the column's tracks up to the buses above the array
        vwire m3 $qa_track [expr {$npn_bottom - 0.3}] $qa_bus
        via 2 $qa_track $qa_bus
        if {$inner_column} {
            vwire m3 $qb_track [expr {$npn_bottom + $array_ring * $npn_pitch_y}] $qb_bus
            via 2 $qb_track $qb_bus
        }
    }
    set last_track [expr {$npn_left + ($side - 1) * $npn_pitch_x + 2.3}]
    hwire m2 $qa_bus 0.5 $last_track
    hwire m2 $qb_bus 0.5 $last_track
    port_label va m2 0.5 $qa_bus
    port_label vq2 m2 0.5 $qb_bus
    port_label vss m1 0 [expr {$top + 0.3}]

    # tie the substrate above the array, joined to its mesh
    set ptap_low [expr {$top + 3.6}]
    for {set c 0} {$c <= $side} {incr c} {
        rect m1 [expr {$c * $npn_pitch_x - 0.3}] $top [expr {$c * $npn_pitch_x + 0.3}] $ptap_low
    }

    # place row 1: NMOS mirror, tail pair, enable switch
    set y1 [expr {$ptap_low + 1.4 + [finger_width enable] / 2.0}]
    mos mm nmos nmirror $axis $y1 2 1
    set tail_x [expr {$axis + [diffusion_width nmirror 2] / 2.0 + 0.8 + [diffusion_width tail 2] / 2.0}]
    mos tail nmos tail $tail_x $y1 2 1
    set enable_x [expr {$tail_x + [diffusion_width tail 2] / 2.0 + 0.8 + [diffusion_width enable 1] / 2.0}]
    mos men nmos enable $enable_x $y1 1
    # The strip runs past the enable switch, which sits beyond the array when the mirror is long.
    set strip_right [expr {max($width - 0.5, $enable_x + [diffusion_width enable 1] / 2.0 + 0.5)}]
    tie_strip ptap $ptap_low 0.5 $strip_right
    # Each channel keeps the inputs va and vb away from the long port tracks beside them.
    set row1_half [expr {max([finger_width enable], [finger_width tail], [finger_width nmirror]) / 2.0}]
    set c12_top [channel c12 [expr {$y1 + $row1_half + 1.0}] {inn outl mirl mirr vbn tail tailsw en}]

    # place row 2: input pair ABBA in one diffusion, NMOS cascodes
    set pair_half [expr {[finger_width pair] / 2.0}]
    set y2 [expr {$c12_top + 1.3 + max($pair_half, [finger_width ncascode] / 2.0)}]
    mos pair nmos pair $axis $y2 4
    set cascode_step [expr {[diffusion_width ncascode 1] + 0.8}]
    set cascode_right [expr {$axis - [diffusion_width pair 4] / 2.0 - 0.8 - [diffusion_width ncascode 1] / 2.0}]
    set cascode_left [expr {$cascode_right - $cascode_step}]
    mos mcnl nmos ncascode $cascode_left $y2 1
    mos mcnr nmos ncascode $cascode_right $y2 1

    set ptap_mid [expr {$y2 + max($pair_half, [finger_width ncascode] / 2.0) + 1.3}]
    tie_strip ptap $ptap_mid 0.5 [expr {$width - 0.5}]
    set c23_top [channel c23 [expr {$ptap_mid + 0.7}] {inp foldl foldr outl vcn out}]

    # place row 3: folding sources with a shared source, PMOS cascodes over the NMOS ones
    # The left folding drain lines up with the pair's left drain, so the two share a wire.
    set row3_half [expr {max([finger_width fold], [finger_width pcascode]) / 2.0}]
    set y3 [expr {$c23_top + 1.3 + $row3_half}]
    set fold_x [expr {[column_x pair 0] + [diffusion_width fold 2] / 2.0 - 0.15}]
    mos ms pmos fold $fold_x $y3 2 1
    mos mcpl pmos pcascode $cascode_left $y3 1
    mos mcpr pmos pcascode $cascode_right $y3 1

    set ntap_low [expr {$y3 + $row3_half + 1.2}]
    set c34_top [channel c34 [expr {$ntap_low + 0.7}] {vbp vcp}]

    # place rows 4 and 5: MPa, MPb and MPo, two fingers each in common centroid, dummies at the ends
    set mirror_half [expr {[finger_width mirror] / 2.0}]
    set pitch [expr {[dict get $size(mirror) l] + 0.68 + 0.8}]
    set y4 [expr {$c34_top + 1.0 + $mirror_half}]
    set c45_top [channel c45 [expr {$y4 + $mirror_half + 1.0}] {vb vdd va gp vtop}]
    set y5 [expr {$c45_top + 1.0 + $mirror_half}]
    # Row 5 sits 2 um to the right, so the Metal2 of the two rows never meets in the channel.
    set shift 2.0
    set rows [list $y4 {dummy mpo mpb mpa dummy} 0 $y5 {dummy mpa mpb mpo dummy} $shift]
    set drains {mpa va mpb vb mpo vtop dummy vdd}
    foreach {y order offset} $rows {
        for {set k 0} {$k < 5} {incr k} {
            set name "[lindex $order $k]$k$offset"
            mos $name pmos mirror [expr {$axis + ($k - 2) * $pitch + $offset}] $y 1
            set drain [dict get $drains [lindex $order $k]]
            column_to $name 0 c45 $drain
            column_to $name 1 c45 vdd
            gate_to $name 0 c45 [expr {$drain eq "vdd" ? "vdd" : "gp"}]
        }
    }

    # place row 6: bias copies
    set bias_half [expr {[finger_width bias] / 2.0}]
    set bias_pitch [expr {[dict get $size(bias) l] + 0.68 + 0.8}]
    set c56_top [channel c56 [expr {$y5 + $mirror_half + 0.8}] {gp vdd ib1 ib2 ib3 ib4}]
    set y6 [expr {$c56_top + 1.3 + $bias_half}]
    for {set k 0} {$k < 4} {incr k} {
        mos bias$k pmos bias [expr {$axis + ($k - 1.5) * $bias_pitch}] $y6 1
        column_to bias$k 0 c56 ib[expr {$k + 1}]
        column_to bias$k 1 c56 vdd
        gate_to bias$k 0 c56 gp
    }
    set ntap_high [expr {$y6 + $bias_half + 1.0}]

    # cover the PMOS rows with one n-well, tied below row 4 and above row 6
    set reach_x [expr {max(2 * $pitch + [dict get $size(mirror) l] / 2.0,
        1.5 * $bias_pitch + [dict get $size(bias) l] / 2.0) + 2.0}]
    set well_left [expr {$axis - $reach_x}]
    set well_right [expr {$axis + $shift + $reach_x}]
    set well_bottom [expr {$c23_top + 0.5}]
    set well_top [expr {$ntap_high + 0.8}]
    rect nwell $well_left $well_bottom $well_right $well_top
    tie_strip ntap $ntap_low [expr {$well_left + 0.6}] [expr {$well_right - 0.6}]
    tie_strip ntap $ntap_high [expr {$well_left + 0.6}] [expr {$well_right - 0.6}]

    # wire row 1
    column_to mm 0 c12 mirl
    column_to mm 2 c12 mirr
    column_to_strip mm 1 $ptap_low
    gate_to mm 0 c12 outl
    column_to tail 0 c12 tail
    column_to tail 2 c12 tail
    column_to tail 1 c12 tailsw
    gate_to tail 0 c12 vbn
    column_to men 0 c12 tailsw
    column_to_strip men 1 $ptap_low
    gate_to men 0 c12 en

    # wire row 2
    column_to pair 0 c23 foldl
    column_to pair 4 c23 foldl
    column_to pair 2 c23 foldr
    column_to pair 1 c12 tail
    column_to pair 3 c12 tail
    gate_to pair 0 c23 inp
    gate_to pair 3 c23 inp
    # The inner fingers share one tap under the pair, bridged on Metal1.
    set bar [bar_y pair -1]
    rect m1 [gate_x pair 1] [expr {$bar - 0.08}] [gate_x pair 2] [expr {$bar + 0.08}]
    gate_to pair 1 c12 inn
    column_to mcnl 1 c12 mirl
    column_to mcnr 1 c12 mirr
    column_to mcnl 0 c23 outl
    column_to mcnr 0 c23 out
    gate_to mcnl 0 c23 vcn
    gate_to mcnr 0 c23 vcn

    # wire row 3
    column_to ms 0 c23 foldl
    column_to ms 2 c23 foldr
    column_to_strip ms 1 $ntap_low
    gate_to ms 0 c34 vbp
    column_to mcpl 1 c23 foldl
    column_to mcpr 1 c23 foldr
    column_to mcpl 0 c23 outl
    column_to mcpr 0 c23 out
    gate_to mcpl 0 c34 vcp
    gate_to mcpr 0 c34 vcp

    # join channels on Metal4 at the left edge
    set vss_x 2.0
    set va_x 3.0
    set vb_x 4.0
    set vdd_x [expr {$well_left + 1.5}]
    strip_stack $va_x $qa_bus
    vwire m4 $va_x $qa_bus [track_y c45 va]
    via 3 $va_x [track_y c12 inn]
    reach c12 inn $va_x
    via 3 $va_x [track_y c45 va]
    reach c45 va $va_x
    riser $vb_x c23 inp c45 vb
    riser [expr {[column_x mcnl 0] - 4.0}] c12 outl c23
    set gp_x [expr {$cap_side + 4.0}]
    riser $gp_x c45 gp c56

    # join the supply ties
    strip_stack $vss_x $ptap_low
    strip_stack $vss_x $ptap_mid
    vwire m4 $vss_x $ptap_low $ptap_mid
    strip_stack $vdd_x $ntap_low
    strip_stack $vdd_x $ntap_high
    vwire m4 $vdd_x $ntap_low $ntap_high
    foreach channel {c45 c56} {
        via 3 $vdd_x [track_y $channel vdd]
        reach $channel vdd $vdd_x
    }

    # place the capacitor over the left of the amplifier, gp on TopMetal1 and vdd on Metal5
    # The generator's own limit is 30 um; the kit's rule MIM.g allows 5625 um2 in one device.
    set cap [generate cap_cmim w $cap_side l $cap_side wmax 75 lmax 75 doports 0]
    set plate [expr {$cap_side / 2.0 + 0.6}]
    set cap_x [expr {0.5 + $plate}]
    place $cap $cap_x [expr {$well_top - $plate}]
    foreach channel {c45 c56} {
        via 4 $vdd_x [track_y $channel vdd]
    }

    # bring the top plate out to Metal5 and down to the gp riser
    set tab_y [track_y c45 gp]
    set top_via [expr {$gp_x + 0.9}]
    rect m5 [expr {$gp_x - 0.3}] [expr {$tab_y - 0.4}] [expr {$top_via + 0.4}] [expr {$tab_y + 0.4}]
    via 4 $gp_x $tab_y
    rect m6 [expr {$cap_x + $plate - 2.0}] [expr {$tab_y - 0.9}] [expr {$top_via + 0.7}] [expr {$tab_y + 0.9}]
    rect via5 [expr {$top_via - 0.31}] [expr {$tab_y - 0.31}] [expr {$top_via + 0.31}] [expr {$tab_y + 0.31}]

    # run the other ports to the left edge
    foreach {channel net} {c12 en c12 vbn c23 vcn c23 out c34 vcp c34 vbp c45 gp c45 vdd c45 vb c45 vtop
            c56 ib1 c56 ib2 c56 ib3 c56 ib4} {
        reach $channel $net 0.5
        port_label [expr {$net eq "out" ? "amp_out" : $net}] m3 0.5 [track_y $channel $net]
    }

    draw_tracks
    select top cell
    puts "core: [select bbox]"
}

set port_order {vdd vss en gp amp_out va vb vq2 vtop ib1 ib2 ib3 ib4 vbn vcn vcp vbp}

if {[catch {
    draw
    write_gds build/layout/kokarev_core.gds
}]} {
    puts stderr "layout error: $::errorInfo"
    exit 1
}
quit -noprompt
