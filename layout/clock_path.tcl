set root [file normalize [file dirname [info script]]/..]
file mkdir $root/build/layout
cd $root/build/layout

# cells left by an earlier run would be loaded and drawn over
foreach cell {pi_unit filter_res clock_path} {file delete -force $cell.mag}
drc off
snap internal

# sizes, as in the schematics
set sizes {
    mux_w 1.0
    slew_p_w 4 slew_n_w 3 tail_w 20 tail_l 0.3
    gate_w 0.42 unit_p_w 1.05 unit_n_w 0.84
    chain_in_p_w 4 chain_in_n_w 2.2 chain_p_w 4 chain_n_w 4 chain_d_p_w 6 chain_d_n_w 3 chain_hold_w 4
    couple_w 0.42 couple_l 1
    filter_res_w 5 filter_res_l 5
    cap_w 20 cap_l 5 cap_fingers 72
    bus_h 4 riser_w 2.5 cap_tie_w 2.0 cap_tie_pitch 12 vss_riser_w 1.7
    neck_w 1.0 vss_neck_w 0.5 neck_bottom -2.5
}
dict with sizes {}

# The devices stand in one row. Source and drain contacts rise on met1 to the met2 tracks of the
# upper channel, gates fall on met1 to those of the lower one, and a met3 riser joins the two
# tracks of a net that needs both.

# channel tracks, upper counted up from the row and lower counted down. Nets that share a track
# never meet along it: the slice nets end before the mixer array and the buffer nets begin after
# it. A dash leaves a track empty, and vbn_pi runs between two supplies, so that no select line
# switches beside the tail bias. The supplies also run between the two ramps and between the odd
# ramp and mix. Without them the idle ramp, which moves from leading to trailing when a quadrant
# select flips, kicks the active one through about 4.5 fF and widens the quadrant boundary step.
set pitch 0.6
set upper_tracks {unit|tail_even|stack - ramp_even|mid_a vss ramp_odd|mid_b vddpi mix|even -
    odd|ck0 tail_odd|ck180 ck0d ck180d - vddclk cki ckib ckq ckqb}
set lower_tracks {unit - even|mix_a - odd|mix_b - vss vbn_pi vddpi vddclk - mid_a - mid_b ck_en0
    ck_en180 pi_sel[1] pi_sel[0] pi_sel_b[1] pi_sel_b[0]}
for {set k 0} {$k < 8} {incr k} {lappend lower_tracks "pi_therm\[$k\]"}
for {set k 0} {$k < 8} {incr k} {lappend lower_tracks "pi_therm_b\[$k\]"}

# every transistor is drawn as one finger, as in the schematic, because the kit's models are
# binned by finger width: a 10 um tail folded into 2 um fingers carries 16% less current
set finger_max 10.0
set tap_y1 -1.24
set tap_y2 -0.82

proc um {v} {expr {int(round($v / 0.005))}}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a slice or chain net shares its track with the same net of the other copy
proc track {net} {
    if {[regexp {^[ab]\.(.*)$} $net -> base]} {return $base}
    return $net
}

proc slot {tracks net} {
    set index 0
    foreach entry $tracks {
        if {$net in [split $entry |]} {return $index}
        incr index
    }
    error "no track for $net"
}

proc upper_y {net} {
    set name [track $net]
    if {$name in {mix_a mix_b}} {set name mix}
    expr {0.7 + [slot $::upper_tracks $name] * $::pitch}
}

proc lower_y {net} {
    expr {-1.0 - [slot $::lower_tracks [track $net]] * $::pitch}
}

proc lower_end {} {expr {[lower_y {pi_therm_b[7]}] - 0.3}}

# The vddpi bus runs on met3 below the lower channel, over the full width, between the channels
# and the capacitor. A met2 track alone put 76 ohm between the capacitor and the far units.
proc bus_top {} {expr {[lower_end] - 1.0}}
proc bus_bottom {} {expr {[bus_top] - $::bus_h}}

# connections wait in ::taps until the tracks are drawn
proc connect {channel net x} {
    set xs {}
    if {[dict exists $::taps $channel $net]} {set xs [dict get $::taps $channel $net]}
    dict set ::taps $channel $net [lappend xs $x]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc via3 {x1 y1 x2 y2} {
    rect metal3 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect via3 $x1 $y1 $x2 $y2
    rect metal4 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

# a via2 and via3 stack on a met2 track, for a met4 riser. A via3 under 0.32 um gets no cut.
proc via_top {x1 x2 y} {
    rect metal3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect metal4 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect via2 [expr {$x1 + 0.1}] [expr {$y - 0.14}] [expr {$x2 - 0.1}] [expr {$y + 0.14}]
    rect via3 [expr {$x1 + 0.1}] [expr {$y - 0.16}] [expr {$x2 - 0.1}] [expr {$y + 0.16}]
}

# a via1 and via2 stack of many cuts on one met2 pad, met3 left to the caller
proc via_stack {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via1 $x1 $y1 $x2 $y2
    rect via2 $x1 $y1 $x2 $y2
}

proc stub_up {net x y} {
    set top [upper_y $net]
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $top
    via1 $x $top
    connect upper $net $x
}

# a code line of the mixer unit has no track of its own, since the array picks it up
proc stub_down {net x y} {
    if {$net in {therm therm_b}} {
        rect metal1 [expr {$x - 0.13}] [lower_end] [expr {$x + 0.13}] $y
        connect lower $net $x
        return
    }
    set bottom [lower_y $net]
    rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $y
    via1 $x $bottom
    connect lower $net $x
}

# fingers on one diffusion from y = 0: columns holds the net of every contact column and gates
# the net of every finger. Fingers on one gate net share a poly bar below the diffusion, and
# fingers on different nets get a contact each, on a pitch wide enough for the poly pads.
proc fingers {kind wf l columns gates} {
    set nf [llength $gates]
    set shared [expr {[llength [lsort -unique $gates]] == 1}]
    set cp [expr {$shared ? $l + 0.29 : max($l + 0.29, 0.54)}]
    set x0 $::cursor
    set x1 [expr {$x0 + $nf * $cp + 0.29}]
    if {$kind eq "n"} {
        set diff ndiff; set contact ndc; set channel nfet
    } else {
        set diff pdiff; set contact pdc; set channel pfet
    }
    rect $diff $x0 0 $x1 $wf
    for {set c 0} {$c <= $nf} {incr c} {
        set cx [expr {$x0 + 0.145 + $c * $cp}]
        rect $contact [expr {$cx - 0.085}] 0.06 [expr {$cx + 0.085}] [expr {$wf - 0.06}]
        rect locali [expr {$cx - 0.085}] -0.02 [expr {$cx + 0.085}] [expr {$wf + 0.02}]
        rect viali [expr {$cx - 0.085}] 0.06 [expr {$cx + 0.085}] [expr {$wf - 0.06}]
        rect metal1 [expr {$cx - 0.115}] 0 [expr {$cx + 0.115}] $wf
        stub_up [lindex $columns $c] $cx 0
    }
    set centres {}
    for {set f 0} {$f < $nf} {incr f} {
        set gx [expr {$x0 + 0.145 + ($f + 0.5) * $cp - $l / 2.0}]
        rect poly $gx -0.2 [expr {$gx + $l}] [expr {$wf + 0.13}]
        rect $channel $gx 0 [expr {$gx + $l}] $wf
        lappend centres [expr {$gx + $l / 2.0}]
    }
    if {$shared} {
        set first [lindex $centres 0]
        set last [lindex $centres end]
        set half [expr {max(0.165, ($last - $first + $l) / 2.0)}]
        set centres [list [expr {($first + $last) / 2.0}]]
        set gates [lrange $gates 0 0]
    } else {
        set half 0.165
    }
    foreach gx $centres gate $gates {
        rect poly [expr {$gx - max($half, $l / 2.0)}] -0.5 [expr {$gx + max($half, $l / 2.0)}] -0.11
        rect polycont [expr {$gx - 0.085}] -0.42 [expr {$gx + 0.085}] -0.25
        rect locali [expr {$gx - 0.165}] -0.42 [expr {$gx + 0.165}] -0.25
        rect viali [expr {$gx - 0.085}] -0.42 [expr {$gx + 0.085}] -0.25
        rect metal1 [expr {$gx - 0.145}] -0.45 [expr {$gx + 0.145}] -0.22
        stub_down $gate $gx -0.22
    }
    set ::cursor [expr {$x1 + 0.35}]
    set ::row_high [expr {max($::row_high, $wf)}]
}

# one transistor of the schematic, folded into fingers of at most finger_max
proc mos {kind w l nets gate} {
    set nf [expr {int(ceil($w / $::finger_max - 1e-6))}]
    set columns {}
    for {set c 0} {$c <= $nf} {incr c} {lappend columns [lindex $nets [expr {$c % 2}]]}
    fingers $kind [expr {double($w) / $nf}] $l $columns [lrepeat $nf $gate]
}

# a run of one kind of transistor over its own tap strip, the p kind in an n-well on its bulk net
proc group {kind bulk devices} {
    set x0 $::cursor
    set ::row_high 0
    set ::cursor [expr {$x0 + 0.3}]
    foreach device $devices {
        if {[lindex $device 0] eq "fingers"} {
            fingers $kind {*}[lrange $device 1 end]
        } else {
            mos $kind {*}$device
        }
    }
    set x1 [expr {$::cursor + 0.1}]
    if {$kind eq "n"} {
        set tap psd; set tapc psc; set inset 0.1
    } else {
        set tap nsd; set tapc nsc; set inset 0.18
    }
    set tx1 [expr {$x0 + $inset}]
    set tx2 [expr {$x1 - $inset}]
    rect $tap $tx1 $::tap_y1 $tx2 $::tap_y2
    rect $tapc [expr {$tx1 + 0.12}] -1.115 [expr {$tx2 - 0.12}] -0.945
    rect locali [expr {$tx1 + 0.04}] -1.115 [expr {$tx2 - 0.04}] -0.945

    # the tap reaches its track past the last device, clear of every gate line
    set sx [expr {$x1 - 0.31}]
    rect viali [expr {$sx - 0.085}] -1.115 [expr {$sx + 0.085}] -0.945
    rect metal1 [expr {$sx - 0.13}] -1.175 [expr {$sx + 0.13}] -0.885
    stub_down $bulk $sx -0.885
    if {$kind eq "p"} {
        rect nwell $x0 [expr {$::tap_y1 - 0.2}] $x1 [expr {$::row_high + 0.2}]
    }
    set ::cursor [expr {$x1 + 0.1}]
}

# a met3 riser joining the two tracks of one net
proc riser {net} {
    set x [expr {$::cursor + 0.2}]
    set y1 [lower_y $net]
    set y2 [upper_y $net]
    rect metal3 [expr {$x - 0.17}] [expr {$y1 - 0.17}] [expr {$x + 0.17}] [expr {$y2 + 0.17}]
    via2 $x $y1
    via2 $x $y2
    connect lower $net $x
    connect upper $net $x
    set ::cursor [expr {$::cursor + 0.8}]
}

proc draw_tracks {{only {}}} {
    foreach channel {upper lower} {
        if {![dict exists $::taps $channel]} continue
        dict for {net xs} [dict get $::taps $channel] {
            if {$only ne {} && [lsearch -exact $only $net] < 0} continue
            set y [expr {$channel eq "upper" ? [upper_y $net] : [lower_y $net]}]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        }
    }
}

# mixer unit: two transmission gates onto the unit node and the inverter onto mix
proc mixer_unit {} {
    global gate_w unit_p_w unit_n_w
    load pi_unit
    box values 0 0 0 0
    set ::taps {}
    set ::cursor 0.0
    group n vss [list \
        [list fingers $gate_w 0.15 {ramp_even unit ramp_odd} {therm_b therm}] \
        [list $unit_n_w 0.15 {vss mix} unit]]

    # the riser of the unit node stands over the n tap, so it takes no room in the row
    set ::cursor [expr {$::cursor - 0.8}]
    riser unit

    group p vddpi [list \
        [list fingers $gate_w 0.15 {ramp_even unit ramp_odd} {therm therm_b}] \
        [list $unit_p_w 0.15 {vddpi mix} unit]]
    set width $::cursor
    draw_tracks unit

    # the unit carries its share of every track that runs along the array, so that the units abut
    foreach net {vss vddpi ramp_even ramp_odd mix} {
        set y [upper_y $net]
        rect metal2 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    foreach net {vss vddpi} {
        set y [lower_y $net]
        rect metal2 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }

    # The risers cross the ramp tracks as narrow met4 necks, because met3 over the met2 ramps
    # added 3 to 4 fF to each ramp and any wide metal within a few um adds fringe.
    set x1 3.4
    set x2 [expr {$x1 + $::riser_w}]
    set upper [upper_y vddpi]
    set lower [lower_y vddpi]
    rect metal3 $x1 [expr {[bus_top] - 0.5}] $x2 [expr {$lower + 0.17}]
    rect via2 [expr {$x1 + 0.1}] [expr {$lower - 0.14}] [expr {$x2 - 0.1}] [expr {$lower + 0.14}]
    via3 [expr {$x1 + 0.1}] [expr {$lower - 1.2}] [expr {$x2 - 0.1}] [expr {$lower - 0.4}]
    via_top $x1 $x2 $upper
    rect metal4 $x1 [expr {$lower - 1.3}] $x2 $::neck_bottom
    rect metal4 [expr {$x2 - 0.1 - $::neck_w}] $::neck_bottom [expr {$x2 - 0.1}] $upper

    # vss riser from both vss tracks over the bus to the capacitor's vss plane. Its short upper
    # via pad keeps clear of the ramps, and the vss strap resistance matters little.
    set x1 0.4
    set x2 [expr {$x1 + $::vss_riser_w}]
    via_top $x1 [expr {$x1 + 1.0}] [upper_y vss]
    via_top $x1 $x2 [lower_y vss]
    rect metal4 $x1 [expr {[bus_bottom] - 0.5}] $x2 $::neck_bottom
    rect metal4 $x1 $::neck_bottom [expr {$x1 + $::vss_neck_w}] [upper_y vss]

    set gates {}
    foreach net {therm therm_b} {
        foreach x [dict get $::taps lower $net] {lappend gates $net $x}
    }
    save pi_unit
    return [list $width $gates]
}

# one interpolator slice: quadrant muxes, starved slew stages and the mixer array. Slice b is
# drawn mirrored, its array first, so that both arrays sit next to the buffers.
proc pi_slice {side inputs mix unit} {
    if {$side eq "a"} {
        slice_devices $side $inputs
        mixer_array $side $mix $unit
    } else {
        mixer_array $side $mix $unit
        slice_devices $side $inputs
    }
}

proc slice_devices {side inputs} {
    global mux_w slew_p_w slew_n_w tail_w tail_l
    lassign $inputs ck_i ck_ib ck_q ck_qb
    set even $side.even
    set odd $side.odd
    set n_devices [list \
        [list $mux_w 0.15 [list $even $ck_i] {pi_sel_b[0]}] \
        [list $mux_w 0.15 [list $even $ck_ib] {pi_sel[0]}] \
        [list $mux_w 0.15 [list $odd $ck_q] {pi_sel_b[1]}] \
        [list $mux_w 0.15 [list $odd $ck_qb] {pi_sel[1]}] \
        [list $tail_w $tail_l [list $side.tail_even vss] vbn_pi] \
        [list $tail_w $tail_l [list $side.tail_odd vss] vbn_pi] \
        [list $slew_n_w 0.15 [list $side.tail_even $side.ramp_even] $even] \
        [list $slew_n_w 0.15 [list $side.tail_odd $side.ramp_odd] $odd]]
    set p_devices [list \
        [list $mux_w 0.15 [list $even $ck_i] {pi_sel[0]}] \
        [list $mux_w 0.15 [list $even $ck_ib] {pi_sel_b[0]}] \
        [list $mux_w 0.15 [list $odd $ck_q] {pi_sel[1]}] \
        [list $mux_w 0.15 [list $odd $ck_qb] {pi_sel_b[1]}] \
        [list $slew_p_w 0.15 [list vddpi $side.ramp_even] $even] \
        [list $slew_p_w 0.15 [list vddpi $side.ramp_odd] $odd]]

    # the slew stages end up next to the mixer array on either side
    if {$side eq "a"} {
        group n vss $n_devices
        riser $even
        riser $odd
        group p vddpi $p_devices
    } else {
        group p vddpi [lreverse $p_devices]
        riser $even
        riser $odd
        group n vss [lreverse $n_devices]
    }
}

# mixer array, unit k on pi_therm[k], with the riser of mix on the side of the buffers
proc mixer_array {side mix unit} {
    lassign $unit unit_width unit_gates
    if {$side ne "a"} {riser $mix}
    set x0 $::cursor
    box values [um $x0] 0 [um $x0] 0
    getcell pi_unit child 0 0 parent [um $x0] 0
    array 0 7 0 0
    identify $side.mixer
    for {set k 0} {$k < 8} {incr k} {
        set dx [expr {$x0 + $k * $unit_width}]
        foreach {net x} $unit_gates {
            if {$net eq "therm"} {set code "pi_therm\[$k\]"} else {set code "pi_therm_b\[$k\]"}
            via1 [expr {$x + $dx}] [lower_y $code]
            connect lower $code [expr {$x + $dx}]
        }
    }
    set x1 [expr {$x0 + 8 * $unit_width}]
    foreach net [list $side.ramp_even $side.ramp_odd $mix vss vddpi] {
        connect upper $net [expr {$x0 + 0.2}]
        connect upper $net [expr {$x1 - 0.2}]
    }
    foreach net {vss vddpi} {
        connect lower $net [expr {$x0 + 0.2}]
        connect lower $net [expr {$x1 - 0.2}]
    }
    if {$side eq "a"} {
        set ::cursor [expr {$x1 + 0.5}]
        riser $mix
    } else {
        # the first group of slice b is a p group, whose n-well joins that of the last unit
        set ::cursor [expr {$x1 - 0.1}]
    }
}

# buffer chain: input inverter onto mid, gated NAND onto the slicer clock, and the ungated
# inverter onto the deserialiser clock
proc clk_chain {side mix mid_other ck_en ck ckd mid} {
    global chain_in_p_w chain_in_n_w chain_p_w chain_n_w chain_d_p_w chain_d_n_w chain_hold_w
    group n vss [list \
        [list $chain_in_n_w 0.15 [list $mid vss] $mix] \
        [list $chain_n_w 0.15 [list $ck $side.stack] $mid] \
        [list $chain_n_w 0.15 [list $side.stack vss] $ck_en] \
        [list $chain_d_n_w 0.15 [list $ckd vss] $mid] \
        [list $chain_hold_w 0.15 [list $mid vss] $mid_other]]
    riser $mid
    group p vddclk [list \
        [list $chain_in_p_w 0.15 [list $mid vddclk] $mix] \
        [list $chain_p_w 0.15 [list $ck vddclk] $mid] \
        [list $chain_p_w 0.15 [list $ck vddclk] $ck_en] \
        [list $chain_d_p_w 0.15 [list $ckd vddclk] $mid]]
}

# the coupling inverters sit between the chains, the pair driving mix_a on the side of slice a
# and the pair driving mix_b on the side of slice b, so that the two mix tracks never meet
proc clk_couple {} {
    global couple_w couple_l
    group n vss [list [list $couple_w $couple_l {mix_a vss} mix_b]]
    group p vddpi [list [list $couple_w $couple_l {mix_a vddpi} mix_b]]
    group n vss [list [list $couple_w $couple_l {mix_b vss} mix_a]]
    group p vddpi [list [list $couple_w $couple_l {mix_b vddpi} mix_a]]
}

# vddpi filter resistor between the two supply tracks
proc filter_res_cell {} {
    global filter_res_w filter_res_l
    load filter_res
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__res_generic_po_defaults]
    dict set parameters w $filter_res_w
    dict set parameters l $filter_res_l
    dict set parameters guard 0
    sky130::sky130_fd_pr__res_generic_po_draw $parameters
    save filter_res
}

proc head_strap {x y net channel} {
    via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    set track [expr {$channel eq "upper" ? [upper_y $net] : [lower_y $net]}]
    via2 $x $y
    via2 $x $track
    rect metal3 [expr {$x - 0.3}] [expr {min($y, $track) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $track) + 0.3}]
    connect $channel $net $x
}

# the lower head of the resistor joins the bus through many cuts
proc bus_strap {x y} {
    via_stack [expr {$x - 2.0}] [expr {$y - 0.7}] [expr {$x + 2.0}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 2.0}] [expr {[bus_top] - 0.5}] [expr {$x + 2.0}] [expr {$y + 0.3}]
}

proc filter_res {} {
    global filter_res_w filter_res_l
    set x [expr {$::cursor + $filter_res_w / 2.0 + 0.5}]
    set head [expr {$filter_res_l / 2.0 + 0.06}]
    set y 0.48
    box values [um $x] [um $y] [um $x] [um $y]
    getcell filter_res child 0 0 parent [um $x] [um $y]
    identify filter_res

    # vddclk from the upper head, vddpi from the lower
    head_strap $x [expr {$y + $head + 0.5}] vddclk upper
    head_strap $x [expr {$y - $head - 0.5}] vddpi lower
    bus_strap $x [expr {$y - $head - 0.5}]
    set ::cursor [expr {$x + $filter_res_w / 2.0 + 1.0}]
}

# vddpi MOS capacitor: rows of L = cap_l fingers below the lower channel, gates on a met1 bar
# under each row and sources and drains on a vss bar over a tap strip above it. Both straps
# rise at the left end of the row, where no riser of the row needs met3.
proc filter_cap {x0} {
    global cap_w cap_l cap_fingers
    set rows 2
    set per_row [expr {$cap_fingers / $rows}]
    set cp [expr {$cap_l + 0.29}]
    set row_width [expr {$per_row * $cp + 0.29}]
    set row_pitch [expr {$cap_w + 5.0}]
    set top [expr {[bus_bottom] - 1.0}]
    set vss_x [expr {$x0 - 2.4}]
    set vddpi_x [expr {$x0 - 1.2}]
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$top - 1.9 - $cap_w - $r * $row_pitch}]
        set y1 [expr {$y0 + $cap_w}]
        rect ndiff $x0 $y0 [expr {$x0 + $row_width}] $y1
        for {set f 0} {$f < $per_row} {incr f} {
            set gx [expr {$x0 + 0.29 + $f * $cp}]
            rect poly $gx [expr {$y0 - 0.5}] [expr {$gx + $cap_l}] [expr {$y1 + 0.13}]
            rect nfet $gx $y0 [expr {$gx + $cap_l}] $y1
            rect polycont [expr {$gx + 0.1}] [expr {$y0 - 0.36}] [expr {$gx + $cap_l - 0.1}] [expr {$y0 - 0.19}]
            rect locali [expr {$gx + 0.02}] [expr {$y0 - 0.36}] [expr {$gx + $cap_l - 0.02}] [expr {$y0 - 0.19}]
            rect viali [expr {$gx + 0.1}] [expr {$y0 - 0.36}] [expr {$gx + $cap_l - 0.1}] [expr {$y0 - 0.19}]
        }
        for {set c 0} {$c <= $per_row} {incr c} {
            set cx [expr {$x0 + 0.145 + $c * $cp}]
            rect ndc [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
            rect locali [expr {$cx - 0.085}] [expr {$y0 - 0.02}] [expr {$cx + 0.085}] [expr {$y1 + 0.02}]
            rect viali [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
            rect metal1 [expr {$cx - 0.115}] $y0 [expr {$cx + 0.115}] [expr {$y1 + 0.7}]
        }

        # gate bar on vddpi, down to the vddpi strap on met2
        rect metal1 [expr {$vddpi_x - 0.3}] [expr {$y0 - 1.4}] [expr {$x0 + $row_width - 0.2}] [expr {$y0 - 0.16}]
        via1 $vddpi_x [expr {$y0 - 0.78}]

        # tap strips above and below keep every part of the row within reach of a tap
        rect psd [expr {$x0 - 0.5}] [expr {$y0 - 2.4}] [expr {$x0 + $row_width + 0.5}] [expr {$y0 - 1.8}]
        rect psc [expr {$x0 - 0.3}] [expr {$y0 - 2.185}] [expr {$x0 + $row_width + 0.3}] [expr {$y0 - 2.015}]
        rect locali [expr {$vss_x - 0.3}] [expr {$y0 - 2.185}] [expr {$x0 + $row_width + 0.38}] [expr {$y0 - 2.015}]
        rect viali [expr {$vss_x - 0.3}] [expr {$y0 - 2.185}] [expr {$vss_x + 0.3}] [expr {$y0 - 2.015}]

        # source bar on vss over the upper tap strip, reaching the vss strap at the left
        rect psd [expr {$x0 - 0.5}] [expr {$y1 + 0.4}] [expr {$x0 + $row_width + 0.5}] [expr {$y1 + 1.0}]
        rect psc [expr {$x0 - 0.3}] [expr {$y1 + 0.615}] [expr {$x0 + $row_width + 0.3}] [expr {$y1 + 0.785}]
        rect locali [expr {$x0 - 0.38}] [expr {$y1 + 0.615}] [expr {$x0 + $row_width + 0.38}] [expr {$y1 + 0.785}]
        rect viali [expr {$x0 - 0.3}] [expr {$y1 + 0.615}] [expr {$x0 + $row_width + 0.3}] [expr {$y1 + 0.785}]
        rect metal1 [expr {$vss_x - 0.5}] [expr {$y1 + 0.5}] [expr {$x0 + $row_width + 0.36}] [expr {$y1 + 1.4}]
    }
    set bottom [expr {$top - 1.9 - $cap_w - ($rows - 1) * $row_pitch - 2.5}]

    # the gate bars reach the bus along the whole row, not only at its end
    set bar_y [expr {$top - 1.9 - $cap_w - ($rows - 1) * $row_pitch - 0.78}]
    set half [expr {$::cap_tie_w / 2.0}]
    for {set x [expr {$x0 + $::cap_tie_pitch / 2.0}]} {$x < $x0 + $row_width - 1.0} {set x [expr {$x + $::cap_tie_pitch}]} {
        for {set r 0} {$r < $rows} {incr r} {
            set y [expr {$top - 1.9 - $cap_w - $r * $row_pitch - 0.78}]
            via_stack [expr {$x - $half}] [expr {$y - 0.3}] [expr {$x + $half}] [expr {$y + 0.3}]
        }
        rect metal3 [expr {$x - $half - 0.1}] [expr {$bar_y - 0.4}] [expr {$x + $half + 0.1}] [expr {[bus_bottom] + 0.5}]
    }
    rect metal3 [expr {$vddpi_x - 0.5}] [bus_bottom] [expr {$x0 + $row_width}] [bus_top]

    # the source bars reach a met4 vss plane between the ties, which the units' vss straps join
    for {set x [expr {$x0 + $::cap_tie_pitch}]} {$x < $x0 + $row_width - 1.0} {set x [expr {$x + $::cap_tie_pitch}]} {
        for {set r 0} {$r < $rows} {incr r} {
            set y [expr {$top - 1.9 - $r * $row_pitch + 0.95}]
            via_stack [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$y + 0.25}]
            via3 [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$y + 0.25}]
        }
    }
    rect metal4 [expr {$vddpi_x - 0.5}] [expr {$bottom + 2.0}] [expr {$x0 + $row_width}] [expr {[bus_bottom] - 0.2}]

    # straps up to the lower channel
    rect metal1 [expr {$vss_x - 0.5}] $bottom [expr {$vss_x + 0.5}] [expr {$top + 0.6}]
    rect metal2 [expr {$vddpi_x - 0.5}] $bottom [expr {$vddpi_x + 0.5}] [expr {$top + 0.6}]
    set ty [expr {$top + 0.3}]
    via1 $vss_x $ty
    rect metal2 [expr {$vss_x - 0.2}] [expr {$ty - 0.2}] [expr {$vss_x + 0.2}] [expr {$ty + 0.2}]
    foreach {net x} [list vss $vss_x vddpi $vddpi_x] {
        via2 $x $ty
        set track [lower_y $net]
        via2 $x $track
        rect metal3 [expr {$x - 0.17}] [expr {$ty - 0.17}] [expr {$x + 0.17}] [expr {$track + 0.17}]
        connect lower $net $x
    }
}

# ports on their tracks, at the left end, in the order of the schematic. Inner nets that the
# benches probe get a label without a port.
proc ports {names {inner {}}} {
    set index 1
    foreach net [concat $names $inner] {
        if {[dict exists $::taps upper $net]} {
            set channel upper
            set y [upper_y $net]
        } elseif {[dict exists $::taps lower $net]} {
            set channel lower
            set y [lower_y $net]
        } else {
            error "port $net has no track"
        }
        set x [expr {[tcl::mathfunc::min {*}[dict get $::taps $channel $net]] - 0.1}]
        box values [um [expr {$x - 0.08}]] [um [expr {$y - 0.08}]] [um [expr {$x + 0.08}]] [um [expr {$y + 0.08}]]
        label $net c metal2
        if {$net in $inner} continue
        port make $index
        incr index
    }
}

proc draw {} {
    set unit [mixer_unit]
    filter_res_cell

    load clock_path
    box values 0 0 0 0
    set ::taps {}
    set ::cursor 0.0
    pi_slice a {cki ckib ckq ckqb} mix_a $unit
    clk_chain a mix_a mid_b ck_en0 ck0 ck0d mid_a
    clk_couple
    clk_chain b mix_b mid_a ck_en180 ck180 ck180d mid_b
    pi_slice b {ckib cki ckqb ckq} mix_b $unit
    riser vss
    riser vddpi
    riser vddclk
    filter_res
    filter_cap 3.0
    draw_tracks

    set port_names {cki ckq ckib ckqb pi_sel[1] pi_sel[0] pi_sel_b[1] pi_sel_b[0]}
    for {set k 7} {$k >= 0} {incr k -1} {lappend port_names "pi_therm\[$k\]"}
    for {set k 7} {$k >= 0} {incr k -1} {lappend port_names "pi_therm_b\[$k\]"}
    lappend port_names ck_en0 ck_en180 vbn_pi ck0 ck180 ck0d ck180d vddclk vss
    ports $port_names {vddpi mix_a mix_b}

    save clock_path
    gds write clock_path.gds
}

# magic leaves a failed script with exit code 0, so the error is passed on here
if {[catch draw message]} {
    puts stderr "clock_path.tcl: $message"
    exit 1
}
quit -noprompt
