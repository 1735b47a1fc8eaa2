# Core pair layout

# Core and start-up cell

proc core_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc core_rect {layer x1 y1 x2 y2} {
    box [core_snap $x1]um [core_snap $y1]um [core_snap $x2]um [core_snap $y2]um
    paint $layer
}

# Place a kit device with its centre at (x, y)
proc core_device {name device x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
    move to [core_snap [expr {$x - $width / 2.0}]]um [core_snap [expr {$y - $height / 2.0}]]um
    select clear
}

proc core_via1 {x y} {
    core_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    core_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    core_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc core_via2 {x y} {
    core_rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    core_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    core_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tie a tap ring (li) at (x, y) up to metal2
proc core_tie {x y} {
    core_rect li [expr {$x - 0.2}] [expr {$y - 0.085}] [expr {$x + 0.2}] [expr {$y + 0.085}]
    core_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    core_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    core_via1 $x $y
}

proc core_mcon {x y} {
    core_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    core_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Vertical metal2 wire with a via1 at each listed height
proc core_strap {x y1 y2 args} {
    core_rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
    foreach y $args {
        core_via1 $x $y
    }
}

# Horizontal metal1 bus centred on y
proc core_bus {y x1 x2} {
    core_rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Tap ring of li over a 0.17 um diffusion ring, contacts kept off the corners
proc core_ring {contact diffusion x1 y1 x2 y2} {
    set inner_x1 [expr {$x1 + 0.17}]
    set inner_y1 [expr {$y1 + 0.17}]
    set inner_x2 [expr {$x2 - 0.17}]
    set inner_y2 [expr {$y2 - 0.17}]
    foreach layer [list $diffusion li] {
        core_rect $layer $x1 $y1 $x2 $inner_y1
        core_rect $layer $x1 $inner_y2 $x2 $y2
        core_rect $layer $x1 $y1 $inner_x1 $y2
        core_rect $layer $inner_x2 $y1 $x2 $y2
    }
    core_rect $contact [expr {$x1 + 0.48}] $y1 [expr {$x2 - 0.48}] $inner_y1
    core_rect $contact [expr {$x1 + 0.48}] $inner_y2 [expr {$x2 - 0.48}] $y2
    core_rect $contact $x1 [expr {$y1 + 0.48}] $inner_x1 [expr {$y2 - 0.48}]
    core_rect $contact $inner_x2 [expr {$y1 + 0.48}] $x2 [expr {$y2 - 0.48}]
}

proc core_port {name layer x1 y1 x2 y2} {
    core_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc draw_core {} {
    load core -force
    select top cell
    edit

    # Clear what an earlier run saved
    box -10um -10um 100um 100um
    select area
    delete

    set width 79.0
    set height 59.2

    # Matched NMOS band in one deep n-well
    # Every unit has a p-well hole of its own, separated from the next by an n-well strip, so M1, M2
    # and the detector see the same dummies, taps and well edges without the 6.3 um pocket spacing.
    set band_y 12.4
    set hole_left 3.43
    set hole_pitch 9.74
    set hole_width 8.74
    set hole_bottom [expr {$band_y - 8.1}]
    set hole_top [expr {$band_y + 8.1}]
    set cascode_hole [expr {$hole_left + 7 * $hole_pitch}]
    set band_right [expr {$cascode_hole + 4.19}]

    core_rect dnwell [expr {$hole_left - 1.03}] [expr {$hole_bottom - 1.03}] \
        [expr {$band_right + 1.03}] [expr {$hole_top + 1.03}]
    core_rect nwell [expr {$hole_left - 1.43}] [expr {$hole_bottom - 1.43}] \
        [expr {$band_right + 1.43}] [expr {$hole_top + 1.43}]
    core_ring nsc nsd [expr {$hole_left - 0.87}] [expr {$hole_bottom - 0.87}] \
        [expr {$band_right + 0.87}] [expr {$hole_top + 0.87}]

    # Bus heights under the band
    set src_y 3.8
    set d2_y 3.1
    set detect_low_y 2.4

    set gate_n_y 20.15

    # Seven identical holes, each a unit between two dummies (W 14, L 0.5)
    # m2a: sa 0.29 um, sb 0.29 um
    # m2b: sa 0.29 um, sb 0.29 um
    # ms1: sa 0.29 um, sb 0.29 um
    # m1: sa 0.29 um, sb 0.29 um
    # ms2: sa 0.29 um, sb 0.29 um
    # m2c: sa 0.29 um, sb 0.29 um
    # m2d: sa 0.29 um, sb 0.29 um
    set roles {m2a src m2b src ms1 vss m1 vss ms2 vss m2c src m2d src}
    set index 0
    foreach {unit well} $roles {
        set left [expr {$hole_left + $index * $hole_pitch}]
        set right [expr {$left + $hole_width}]
        set centre [expr {$left + 4.37}]
        core_rect pwell $left $hole_bottom $right $hole_top
        core_ring psc psd [expr {$left + 0.15}] [expr {$hole_bottom + 0.15}] \
            [expr {$right - 0.15}] [expr {$hole_top - 0.15}]
        set ring_y [expr {$hole_bottom + 0.235}]

        core_device $unit nfet_01v8 $centre $band_y w 14 l 4 nf 1 guard 0
        foreach side {left right} offset {-3.17 3.17} {
            set dummy_x [expr {$centre + $offset}]
            core_device dummy_${unit}_$side nfet_01v8 $dummy_x $band_y w 14 l 0.5 nf 1 guard 0
            core_rect metal1 [expr {$dummy_x - 0.51}] [expr {$ring_y - 0.16}] \
                [expr {$dummy_x + 0.51}] [expr {$band_y - 6.8}]
            core_mcon $dummy_x $ring_y
        }

        # Gate stub up to the gate_n bus
        core_rect metal1 [expr {$centre - 0.5}] [expr {$band_y + 7.3}] \
            [expr {$centre + 0.5}] [expr {$gate_n_y + 0.1}]

        set source_x [expr {$centre - 2.145}]
        set drain_x [expr {$centre + 2.145}]
        core_via1 $source_x [expr {$band_y - 6.6}]
        core_tie $source_x $ring_y
        if {$well eq "src"} {
            core_strap $source_x [expr {$band_y - 6.6}] $src_y $src_y
            core_strap $drain_x [expr {$band_y - 6.6}] $d2_y [expr {$band_y - 6.6}] $d2_y
        } else {
            core_strap $source_x [expr {$band_y - 6.6}] 0.3 0.485
            core_rect mcon [expr {$source_x - 0.085}] 0.4 [expr {$source_x + 0.085}] 0.57
            core_via2 $source_x 1.0
        }
        switch $unit {
            m1 {
                core_strap $drain_x $gate_n_y 1.0 [expr {$band_y + 6.6}] $gate_n_y
                core_port gate_n metal2 [expr {$drain_x - 0.5}] 0 [expr {$drain_x + 0.5}] 1.0
            }
            ms1 - ms2 {
                core_strap $drain_x [expr {$band_y - 6.6}] $detect_low_y \
                    [expr {$band_y - 6.6}] $detect_low_y
            }
        }
        set unit_x($unit) $centre
        incr index
    }

    # Band buses
    core_bus $gate_n_y [expr {$unit_x(m2a) - 0.6}] [expr {$unit_x(m2d) + 0.6}]
    core_bus $src_y [expr {$unit_x(m2a) - 2.4}] [expr {$cascode_hole + 0.6}]
    core_bus $d2_y [expr {$unit_x(m2a) + 1.9}] [expr {$band_right - 0.5}]
    core_bus $detect_low_y [expr {$unit_x(ms1) + 1.9}] 77.75

    # Bottom ports
    set m2b_source [expr {$unit_x(m2b) - 2.145}]
    core_strap $m2b_source $src_y 1.0
    core_port src metal2 [expr {$m2b_source - 0.5}] 0 [expr {$m2b_source + 0.5}] 1.0
    set ms1_drain [expr {$unit_x(ms1) + 2.145}]
    core_strap $ms1_drain $detect_low_y 1.0
    core_port detect metal2 [expr {$ms1_drain - 0.5}] 0 [expr {$ms1_drain + 0.5}] 1.0

    # Cascode MC2 in its own src hole
    set mc2_x [expr {$cascode_hole + 2.095}]
    core_rect pwell $cascode_hole $hole_bottom $band_right $hole_top
    core_ring psc psd [expr {$cascode_hole + 0.15}] [expr {$hole_bottom + 0.15}] \
        [expr {$band_right - 0.15}] [expr {$hole_top - 0.15}]
    core_device mc2 nfet_01v8_lvt $mc2_x $band_y w 14 l 1 nf 2 guard 0
    core_mcon [expr {$cascode_hole + 0.5}] [expr {$hole_bottom + 0.235}]
    core_rect metal1 [expr {$cascode_hole + 0.35}] [expr {$src_y - 0.15}] \
        [expr {$cascode_hole + 0.65}] [expr {$hole_bottom + 0.39}]
    foreach offset {-1.29 1.29} {
        core_strap [expr {$mc2_x + $offset}] [expr {$band_y - 6.6}] $d2_y \
            [expr {$band_y - 6.6}] $d2_y
    }
    core_rect metal1 [expr {$mc2_x - 1.05}] [expr {$band_y + 7.16}] \
        [expr {$mc2_x + 1.05}] [expr {$band_y + 7.39}]

    # Channel heights between the band and the cascode row
    set detect_y 22.2
    set vss_y 22.9
    set out_y 23.6
    set vcn_y 24.3
    set gate_p_y 25.0
    set vcp_y 25.7

    core_strap $mc2_x 1.0 $gate_p_y [expr {$band_y + 6.6}] $gate_p_y
    core_port gate_p metal2 [expr {$mc2_x - 0.5}] 0 [expr {$mc2_x + 0.5}] 1.0
    core_strap [expr {$mc2_x - 0.645}] [expr {$band_y + 7.275}] $vcn_y \
        [expr {$band_y + 7.275}] $vcn_y

    # Substrate tap under the vss rail
    core_rect psd 0.38 0.4 [expr {$width - 0.38}] 0.57
    core_rect psc 0.5 0.4 [expr {$width - 0.5}] 0.57
    core_rect li 0.42 0.4 [expr {$width - 0.42}] 0.57

    # Tie the pocket ring to vdd
    core_strap 1.8 12.4 [expr {$height - 1.0}] 12.4
    core_via2 1.8 [expr {$height - 1.0}]
    core_rect metal1 1.64 12.25 [expr {$hole_left - 0.62}] 12.55
    core_mcon [expr {$hole_left - 0.785}] 12.4

    # Cascodes, each in an n-well tied to its source
    set cascode_y 33.2
    set drain_a_y 41.95
    set drain_b_y 41.25
    set drain_o_y 40.55
    set mirror_gate_y 42.65
    foreach {name centre drain_net source_y} [list \
        mpca 5.6 gate_p $drain_a_y \
        mpcb 13.7 gate_n $drain_b_y \
        mpco 22.7 out $drain_o_y] {
        core_device $name pfet_01v8_lvt $centre $cascode_y w 12 l 1 nf 4 guard 1
        core_rect metal1 [expr {$centre - 2.415}] [expr {$cascode_y - 6.435}] \
            [expr {$centre + 2.415}] [expr {$cascode_y - 6.205}]
        foreach offset {-0.645 0.645} {
            core_rect metal1 [expr {$centre + $offset - 0.2}] [expr {$vcp_y - 0.1}] \
                [expr {$centre + $offset + 0.2}] [expr {$cascode_y - 6.3}]
        }
        foreach offset {-2.58 0 2.58} {
            core_strap [expr {$centre + $offset}] [expr {$cascode_y + 5.4}] $source_y \
                [expr {$cascode_y + 5.4}] $source_y
        }
        core_tie $centre [expr {$cascode_y + 6.83}]
        switch $drain_net {
            gate_p {set target $gate_p_y}
            gate_n {set target $gate_n_y}
            out {set target $out_y}
        }
        foreach offset {-1.29 1.29} {
            core_strap [expr {$centre + $offset}] [expr {$cascode_y - 5.4}] $target \
                [expr {$cascode_y - 5.4}] $target
        }
    }

    # MVK, its n-well tied to vcp and its gate taken up to the mirror gate bus
    set mvk_x 29.0
    set mvk_y 27.8
    core_device mvk pfet_01v8_lvt $mvk_x $mvk_y w 1 l 0.5 nf 1 guard 1
    core_strap [expr {$mvk_x - 0.395}] $mvk_y $vcp_y $mvk_y $vcp_y
    core_tie [expr {$mvk_x - 0.395}] [expr {$mvk_y - 1.33}]
    core_strap [expr {$mvk_x + 0.395}] $mvk_y $vss_y $mvk_y $vss_y
    core_strap $mvk_x [expr {$mvk_y + 0.82}] $mirror_gate_y [expr {$mvk_y + 0.82}] $mirror_gate_y

    # MBN
    set mbn_x 34.5
    set mbn_y 29.0
    core_device mbn nfet_01v8 $mbn_x $mbn_y w 3.5 l 4 nf 1 guard 1
    core_strap [expr {$mbn_x - 2.145}] 27.6 $vss_y 27.6 $vss_y
    core_tie [expr {$mbn_x - 2.145}] [expr {$mbn_y - 2.535}]
    core_strap [expr {$mbn_x + 2.145}] 27.6 $vcp_y 27.6 $vcp_y
    core_strap $mbn_x 26.975 $gate_n_y 26.975 $gate_n_y

    # MBD, diode-connected
    set mbd_x 41.5
    set mbd_y 28.0
    core_device mbd nfet_01v8 $mbd_x $mbd_y w 1.5 l 4 nf 1 guard 1
    core_rect metal1 [expr {$mbd_x + 1.5}] [expr {$mbd_y - 1.14}] \
        [expr {$mbd_x + 2.305}] [expr {$mbd_y - 0.24}]
    core_strap [expr {$mbd_x - 2.145}] 27.6 $vss_y 27.6 $vss_y
    core_tie [expr {$mbd_x - 2.145}] [expr {$mbd_y - 1.535}]
    core_strap [expr {$mbd_x + 2.145}] 27.6 $vcn_y 27.6 $vcn_y

    # MK, the start-up kick
    set mk_x 52.5
    set mk_y 28.0
    core_device mk nfet_01v8 $mk_x $mk_y w 0.42 l 2 nf 1 guard 1
    core_strap [expr {$mk_x - 1.145}] $mk_y $gate_p_y $mk_y $gate_p_y
    core_strap [expr {$mk_x + 1.145}] $mk_y $vss_y $mk_y $vss_y
    core_tie [expr {$mk_x + 1.145}] [expr {$mk_y - 0.995}]
    core_strap $mk_x [expr {$mk_y - 0.485}] $detect_y [expr {$mk_y - 0.485}] $detect_y

    # Channel buses
    core_bus $vcp_y 3.3 50.5
    core_bus $gate_p_y 4.1 73.9
    core_bus $vcn_y 43.4 73.3
    core_bus $out_y 21.2 55.8
    core_bus $vss_y 29.2 78.5
    core_bus $detect_y 52.3 77.8

    # Right-hand detect and vss columns
    core_strap 77.6 $detect_low_y $detect_y $detect_low_y $detect_y
    core_strap 78.3 0.3 $vss_y 0.485 $vss_y
    core_rect mcon 78.215 0.4 78.385 0.57
    core_via2 78.3 1.0

    # Mirror row, ordered A B O X O B A between end dummies
    set mirror_y 49.5
    set rail_y [expr {$height - 1.0}]
    set tap_y 56.335
    core_rect nwell 2.9 42.9 77.3 56.7
    core_rect nsd 3.18 [expr {$tap_y - 0.085}] 77.12 [expr {$tap_y + 0.085}]
    core_rect nsc 3.3 [expr {$tap_y - 0.085}] 77.0 [expr {$tap_y + 0.085}]
    core_rect li 3.22 [expr {$tap_y - 0.085}] 77.08 [expr {$tap_y + 0.085}]

    set a_width 11.925
    foreach {name centre drain_y w} [list \
        mpa_1 8.815 $drain_a_y $a_width \
        mpb_1 14.185 $drain_b_y 12 \
        mpo_1 19.555 $drain_o_y 12 \
        mpo_2 28.005 $drain_o_y 12 \
        mpb_2 33.375 $drain_b_y 12 \
        mpa_2 38.745 $drain_a_y $a_width] {
        core_device $name pfet_01v8_lvt $centre $mirror_y w $w l 2 nf 2 guard 0
        core_strap $centre [expr {$mirror_y - 5.4}] $drain_y [expr {$mirror_y - 5.4}] $drain_y
        foreach offset {-2.29 2.29} {
            set x [expr {$centre + $offset}]
            core_strap $x [expr {$mirror_y + 5.4}] $rail_y [expr {$mirror_y + 5.4}]
            core_tie $x $tap_y
            core_via2 $x $rail_y
        }
        foreach offset {-1.145 1.145} {
            core_rect metal1 [expr {$centre + $offset - 0.4}] $mirror_gate_y \
                [expr {$centre + $offset + 0.4}] [expr {$mirror_y - $w / 2.0 - 0.3}]
        }
    }

    # End dummies, gate and diffusion at vdd
    foreach {name centre} {dummy_mirror_left 4.59 dummy_mirror_right 42.97} {
        core_device $name pfet_01v8_lvt $centre $mirror_y w 12 l 2 nf 1 guard 0
        core_rect metal1 [expr {$centre - 1.26}] [expr {$mirror_y + 5.6}] \
            [expr {$centre + 1.26}] [expr {$mirror_y + 6.435}]
        core_strap $centre [expr {$mirror_y + 5.9}] $rail_y [expr {$mirror_y + 5.9}]
        core_tie $centre $tap_y
        core_via2 $centre $rail_y
    }

    # MPX with the range switch MSW above it
    set x_centre 23.78
    set x_y [expr {$mirror_y - 4.1}]
    core_device mpx pfet_01v8_lvt $x_centre $x_y w 3.8 l 2 nf 1 guard 0
    core_rect metal1 [expr {$x_centre - 0.4}] $mirror_gate_y [expr {$x_centre + 0.4}] [expr {$x_y - 2.2}]
    core_strap [expr {$x_centre + 1.145}] [expr {$x_y - 1.5}] $drain_a_y [expr {$x_y - 1.5}] $drain_a_y
    set switch_y [expr {$mirror_y + 2.0}]
    core_device msw pfet_01v8_lvt $x_centre $switch_y w 2 l 0.35 nf 1 guard 0

    # Widen the unused lower gate contact of MSW, which is below the metal1 minimum area on its own
    core_rect metal1 [expr {$x_centre - 0.3}] [expr {$switch_y - 1.6}] \
        [expr {$x_centre + 0.3}] [expr {$switch_y - 1.205}]

    # source_x from MPX up to MSW
    core_strap [expr {$x_centre - 1.145}] [expr {$x_y + 1.5}] [expr {$switch_y - 0.5}] [expr {$x_y + 1.5}]
    core_rect metal2 [expr {$x_centre - 1.295}] [expr {$switch_y - 0.65}] \
        [expr {$x_centre - 0.32}] [expr {$switch_y - 0.35}]
    core_via1 [expr {$x_centre - 0.32}] [expr {$switch_y - 0.5}]

    # MSW source to vdd
    core_strap [expr {$x_centre + 0.32}] [expr {$switch_y + 0.5}] $rail_y [expr {$switch_y + 0.5}]
    core_tie [expr {$x_centre + 0.32}] $tap_y
    core_via2 [expr {$x_centre + 0.32}] $rail_y

    # range_high from the MSW gate to the top edge
    core_rect metal1 [expr {$x_centre - 0.15}] [expr {$switch_y + 1.4}] \
        [expr {$x_centre + 0.15}] [expr {$switch_y + 2.1}]
    core_rect metal1 [expr {$x_centre - 0.79}] [expr {$switch_y + 1.8}] \
        [expr {$x_centre + 0.15}] [expr {$switch_y + 2.1}]
    set range_x [expr {$x_centre - 0.63}]
    core_strap $range_x [expr {$switch_y + 1.95}] $height [expr {$switch_y + 1.95}]
    core_port range_high metal2 [expr {$range_x - 0.5}] [expr {$height - 1.0}] \
        [expr {$range_x + 0.5}] $height

    # Buses under the mirror row and the gate_p link down to the channel
    core_bus $mirror_gate_y 7.4 48.6
    core_bus $drain_a_y 2.85 39.0
    core_bus $drain_b_y 10.9 33.6
    core_bus $drain_o_y 19.4 28.2
    core_strap 45.9 $mirror_gate_y $gate_p_y $mirror_gate_y $gate_p_y

    # MPN
    set mpn_x 47.195
    set mpn_y 46.5
    core_device mpn pfet_01v8_lvt $mpn_x $mpn_y w 6 l 2 nf 2 guard 0
    core_strap $mpn_x [expr {$mpn_y - 2.6}] $vcn_y [expr {$mpn_y - 2.6}] $vcn_y
    foreach offset {-2.29 2.29} {
        set x [expr {$mpn_x + $offset}]
        core_strap $x [expr {$mpn_y + 2.6}] $rail_y [expr {$mpn_y + 2.6}]
        core_tie $x $tap_y
        core_via2 $x $rail_y
    }
    foreach offset {-1.145 1.145} {
        core_rect metal1 [expr {$mpn_x + $offset - 0.4}] $mirror_gate_y \
            [expr {$mpn_x + $offset + 0.4}] [expr {$mpn_y - 3.3}]
    }

    # MBP, diode-connected
    set mbp_x 52.42
    set mbp_y 46.25
    core_device mbp pfet_01v8_lvt $mbp_x $mbp_y w 5.5 l 4 nf 1 guard 0
    core_rect metal1 [expr {$mbp_x - 2.26}] [expr {$mbp_y - 3.185}] \
        [expr {$mbp_x - 1.5}] [expr {$mbp_y - 2.35}]
    core_strap [expr {$mbp_x - 2.145}] [expr {$mbp_y - 2.25}] $vcp_y [expr {$mbp_y - 2.25}] $vcp_y
    core_strap [expr {$mbp_x + 2.145}] [expr {$mbp_y + 2.35}] $rail_y [expr {$mbp_y + 2.35}]
    core_tie [expr {$mbp_x + 2.145}] $tap_y
    core_via2 [expr {$mbp_x + 2.145}] $rail_y

    # MU1 and MU2, gates joined by one en_n plate
    set mu_x 66.77
    core_device mu1 pfet_01v8 $mu_x 53.5 w 0.6 l 20 nf 1 guard 0
    core_device mu2 pfet_01v8 $mu_x 50.5 w 0.6 l 20 nf 1 guard 0
    core_rect metal1 57.0 51.005 76.5 52.995
    set mu_left [expr {$mu_x - 10.145}]
    set mu_right [expr {$mu_x + 10.145}]
    core_strap $mu_right 50.5 53.5 50.5 53.5
    core_strap $mu_left 53.5 $rail_y 53.5
    core_tie $mu_left $tap_y
    core_via2 $mu_left $rail_y
    core_strap $mu_left 50.5 $detect_y 50.5 $detect_y

    # Shutdown pull-ups MEC and MEP under MU2, in the mirror row's n-well
    # Both have only their top gate contact. core_device centres the bounding box,
    # so the diffusion sits 0.095 um below y and the gate contact 0.725 um above it.
    set pull_up_y 44.6
    set mec_x 57.9
    set mep_x 59.4
    set en_x 62.0
    set pull_up_diffusion [expr {$pull_up_y - 0.095}]
    set en_y [expr {$pull_up_y + 0.725}]
    core_device mec pfet_01v8 $mec_x $pull_up_y w 1 l 0.5 nf 1 guard 0 topc 1 botc 0
    core_device mep pfet_01v8 $mep_x $pull_up_y w 1 l 0.5 nf 1 guard 0 topc 1 botc 0

    # Join the MEC drain to the lower gate contact of MBP, which is vcp
    core_rect metal1 [expr {$mbp_x + 1.5}] [expr {$mbp_y - 3.185}] \
        [expr {$mec_x - 0.28}] [expr {$mbp_y - 2.955}]
    core_rect metal1 [expr {$mec_x - 0.51}] [expr {$mbp_y - 3.185}] \
        [expr {$mec_x - 0.28}] $pull_up_diffusion

    # Drop the MEP drain onto the mirror gate bus, which is gate_p
    core_bus $mirror_gate_y 48.6 [expr {$mep_x + 0.6}]
    core_rect metal1 [expr {$mep_x + 0.28}] $mirror_gate_y [expr {$mep_x + 0.51}] $pull_up_diffusion

    # Sources up to vdd
    foreach x [list [expr {$mec_x + 0.395}] [expr {$mep_x - 0.395}]] {
        core_strap $x $pull_up_diffusion $rail_y $pull_up_diffusion
        core_tie $x $tap_y
        core_via2 $x $rail_y
    }

    # en from the top edge to both gates
    core_rect metal1 [expr {$mec_x - 0.23}] [expr {$en_y - 0.115}] [expr {$en_x + 0.16}] [expr {$en_y + 0.115}]
    core_strap $en_x $en_y $height $en_y
    core_port en metal2 [expr {$en_x - 0.5}] [expr {$height - 1.0}] [expr {$en_x + 0.5}] $height

    # Shutdown pull-downs MEN, MEV, MED and MES in the substrate above the channel
    # Each has only its top gate contact, so the diffusion sits 0.155 um below y and
    # every gate contact lands on one en_n bus. At L = 0.15 the source and drain
    # columns are too close for a via on each, so the source joins the vss ring in li.
    set men_width 4
    set en_n_x 63.5
    set en_n_y 32.0
    set src_x 76.3
    set pull_downs [list \
        men $men_width 61.0 $gate_n_y \
        mev 0.42 65.0 $vcn_y \
        med 0.42 68.0 $detect_y \
        mes 1 [expr {$src_x - 0.22}] $src_y]
    foreach {name width x target} $pull_downs {
        set y [expr {$en_n_y - 0.12 - $width / 2.0}]
        core_device $name nfet_01v8 $x $y w $width l 0.15 nf 1 guard 1 topc 1 botc 0
        set diffusion [expr {$y - 0.155}]
        set bottom [expr {$diffusion - $width / 2.0}]
        core_rect li [expr {$x - 0.875}] $bottom [expr {$x - 0.135}] [expr {$bottom + $width}]
        core_tie [expr {$x - 0.5}] [expr {$bottom - 0.475}]
        core_strap [expr {$x - 0.5}] [expr {$bottom - 0.475}] $vss_y $vss_y
        core_strap [expr {$x + 0.22}] $diffusion $target $diffusion $target
    }
    core_rect metal1 [expr {[lindex $pull_downs 2] - 0.145}] [expr {$en_n_y - 0.115}] \
        [expr {[lindex $pull_downs end-1] + 0.145}] [expr {$en_n_y + 0.115}]

    # Extend the src bus past the cascode hole to the MES drain riser
    core_bus $src_y [expr {$cascode_hole + 0.6}] [expr {$src_x + 0.16}]

    # en_n from the top edge through the MU plate to the pull-down gates
    core_strap $en_n_x $en_n_y $height 52.0 $en_n_y
    core_port en_n metal2 [expr {$en_n_x - 0.5}] [expr {$height - 1.0}] [expr {$en_n_x + 0.5}] $height

    # out from MPCO up to the top edge
    set out_x 55.6
    core_strap $out_x $out_y $height $out_y
    core_port out metal2 [expr {$out_x - 0.5}] [expr {$height - 1.0}] [expr {$out_x + 0.5}] $height

    # Place the ready logic's input inverter
    # It sits just above MED, so detect only gains a short riser from MED's drain
    # and stays far from the switch cells and the clock phases.
    set inverter_x 70.0
    set min_y 41.3
    set mip_y 43.8
    set min_diffusion [expr {$min_y - 0.155}]
    set mip_diffusion [expr {$mip_y + 0.095}]
    core_device min nfet_01v8 $inverter_x $min_y w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0
    core_device mip pfet_01v8 $inverter_x $mip_y w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1

    # Join the gate contacts and tap detect off the MED drain
    core_rect metal1 [expr {$inverter_x - 0.145}] [expr {$min_y + 0.215}] \
        [expr {$inverter_x + 0.145}] [expr {$mip_y - 0.53}]
    set detect_x 68.22
    set detect_tap_y 42.55
    set med_drain_y [expr {$en_n_y - 0.485}]
    core_strap $detect_x $med_drain_y $detect_tap_y $detect_tap_y
    core_rect metal1 [expr {$detect_x - 0.16}] [expr {$detect_tap_y - 0.15}] \
        [expr {$inverter_x + 0.145}] [expr {$detect_tap_y + 0.15}]

    # Tie MIN's source and ring to vss
    core_rect li [expr {$inverter_x - 0.875}] [expr {$min_diffusion - 0.21}] \
        [expr {$inverter_x - 0.135}] [expr {$min_diffusion + 0.21}]
    core_tie [expr {$inverter_x - 0.5}] [expr {$min_diffusion - 0.685}]
    core_strap [expr {$inverter_x - 0.5}] [expr {$min_diffusion - 0.685}] $vss_y $vss_y

    # Lift MIP's source to vdd
    # Its column is too close to the drain's via for a via of its own, so a metal1
    # jog takes it above the device first.
    set mip_source_x [expr {$inverter_x - 0.7}]
    core_rect metal1 [expr {$mip_source_x - 0.16}] [expr {$mip_y + 0.1}] \
        [expr {$inverter_x - 0.105}] [expr {$mip_y + 1.11}]
    core_strap $mip_source_x [expr {$mip_y + 0.95}] $rail_y [expr {$mip_y + 0.95}]
    core_tie $mip_source_x $tap_y
    core_via2 $mip_source_x $rail_y

    # Bring started from both drains to the top edge
    set started_x [expr {$inverter_x + 0.22}]
    core_strap $started_x $min_diffusion $height $min_diffusion $mip_diffusion
    core_port started metal2 [expr {$started_x - 0.5}] [expr {$height - 1.0}] \
        [expr {$started_x + 0.5}] $height

    # Rails
    core_port vss metal3 0 0 $width 2.0
    core_port vdd metal3 0 [expr {$height - 2.0}] $width $height

    select clear
    writeall force core {*}[cellname list children core]
}

# Switch cell of the array

proc switches_box {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc switches_paint {layers x1 y1 x2 y2} {
    switches_box $x1 $y1 $x2 $y2
    foreach layer $layers {
        paint $layer
    }
}

proc switches_via1 {x y} {
    switches_paint {metal1 metal2} [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    switches_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc switches_stack {x y} {
    switches_paint {metal1 metal2} [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    switches_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    switches_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap strip with one contact row along its length
proc switches_tap {tap contact x1 y1 x2 y2 {metal 1}} {
    switches_paint $tap $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y_middle [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {$x1 + 0.2}] [expr {$y_middle - 0.085}] [expr {$x2 - 0.2}] [expr {$y_middle + 0.085}]]
        set local [list [expr {$x1 + 0.1}] [expr {$y_middle - 0.165}] [expr {$x2 - 0.1}] [expr {$y_middle + 0.165}]]
    } else {
        set x_middle [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$x_middle - 0.085}] [expr {$y1 + 0.2}] [expr {$x_middle + 0.085}] [expr {$y2 - 0.2}]]
        set local [list [expr {$x_middle - 0.165}] [expr {$y1 + 0.1}] [expr {$x_middle + 0.165}] [expr {$y2 - 0.1}]]
    }
    switches_paint li {*}$local
    switches_paint $contact {*}$cut
    if {$metal} {
        switches_paint metal1 $x1 $y1 $x2 $y2
        switches_paint mcon {*}$cut
    }
}

# Place a kit device with its channel centred on (x, y). The generator puts the
# device's lower-left corner at the box, so each variant carries its own offset.
proc switches_device {name kind x y} {
    switch $kind {
        logic_n {
            set device nfet_01v8
            set parameters {w 0.65 l 0.15 topc 1 botc 0}
            set offset {0.365 0.610}
        }
        logic_p {
            set device pfet_01v8
            set parameters {w 1 l 0.15 topc 0 botc 1}
            set offset {0.545 0.820}
        }
        switch {
            set device nfet_01v8
            set parameters {w 2.5 l 0.15 topc 1 botc 0}
            set offset {0.365 1.535}
        }
    }
    set left [expr {$x - [lindex $offset 0]}]
    set bottom [expr {$y - [lindex $offset 1]}]
    switches_box $left $bottom $left $bottom
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters nf 1 guard 0
}

proc draw_switches {} {
    load switches -force
    select top cell
    edit

    # Clear the cell, because load reads a switches.mag left by an earlier run
    box values -100um -100um 100um 100um
    select area
    delete

    # Set the logic rows and column pitch
    set column_pitch 1.4
    set x_first 1.2
    set width [expr {2 * $x_first + 16 * $column_pitch}]
    set height 16.6
    set y_n 9.25
    set y_p 13.4

    # Set the switch row and its wiring levels
    set switch_pitch 1.4
    set y_switch 4.405
    set diff_bottom [expr {$y_switch - 1.405}]
    set y_node 2.26
    set y_plate 1.66
    set join_bottom 8.35
    set join_top 8.6

    set track {
        range_high 12.26 con 11.76 dis 11.26 range_low 10.76
        con1_n 10.26 dis1_n 10.26 con2_n 10.26 dis2_n 10.26
    }
    set gate_track {con1 7.06 con2 7.06 dis1 6.46 dis2 6.46}

    # Draw the supply rails
    switches_paint metal3 0 0 $width 2.0
    switches_paint metal3 0 [expr {$height - 2.0}] $width $height

    # Tap the substrate around the switch row
    switches_tap ptap psc 0.3 0.5 [expr {$width - 0.3}] 0.91
    switches_tap ptap psc 0.3 0.5 0.9 8.11
    switches_tap ptap psc [expr {$width - 0.9}] 0.5 [expr {$width - 0.3}] 8.11
    switches_tap ptap psc 0.3 7.7 [expr {$width - 0.3}] 8.11 0

    # Draw the pfet well and its tap
    switches_paint nwell [expr {$x_first - 0.6}] 12.5 [expr {$width - $x_first + 0.6}] 15.25
    switches_tap ntap nsc [expr {$x_first - 0.4}] 14.6 [expr {$width - $x_first + 0.4}] 15.01

    # Place the switches, with a dummy at each end
    set switches {
        {MDUMMY1 vss vss vss}
        {MCON1A con1 node top1} {MDIS1A dis1 top1 vss}
        {MCON1B con1 node top1} {MDIS1B dis1 top1 vss}
        {MCON1C con1 node top1} {MDIS1C dis1 top1 vss}
        {MCON2A con2 node top2} {MDIS2A dis2 top2 vss}
        {MCON2B con2 node top2} {MDIS2B dis2 top2 vss}
        {MCON2C con2 node top2} {MDIS2C dis2 top2 vss}
        {MDUMMY2 vss vss vss}
    }
    set x_switch_first [expr {$width / 2.0 - 6.5 * $switch_pitch}]
    set slots {}
    array set points {}
    set index 0
    foreach entry $switches {
        lassign $entry name gate left right
        set x [expr {$x_switch_first + $index * $switch_pitch}]
        switches_device $name switch $x $y_switch
        lappend slots [expr {$x + $switch_pitch / 2.0}]

        # Drop each diffusion column to its bus or to the tap strip
        foreach side {-1 1} net [list $left $right] {
            set x_column [expr {$x + 0.22 * $side}]
            switch $net {
                vss {
                    switches_paint metal1 [expr {$x_column - 0.115}] 0.7 [expr {$x_column + 0.115}] [expr {$diff_bottom + 0.1}]
                }
                node {
                    switches_paint metal1 [expr {$x_column - 0.115}] [expr {$y_node - 0.16}] [expr {$x_column + 0.115}] [expr {$diff_bottom + 0.1}]
                    switches_via1 $x_column $y_node
                    lappend points(node) $x_column
                }
                default {
                    switches_paint metal1 [expr {$x_column - 0.115}] [expr {$y_plate - 0.16}] [expr {$x_column + 0.115}] [expr {$diff_bottom + 0.1}]
                    switches_via1 $x_column $y_plate
                    lappend points($net) $x_column
                }
            }
        }

        # Tie the dummy gate to its source, or raise the gate to its line
        set pad_bottom [expr {$y_switch + 1.255}]
        set pad_top [expr {$y_switch + 1.485}]
        if {$gate eq "vss"} {
            switches_paint metal1 [expr {$x - 0.335}] $pad_bottom [expr {$x + 0.145}] $pad_top
            switches_paint metal1 [expr {$x - 0.335}] [expr {$y_switch + 1.0}] [expr {$x - 0.105}] $pad_top
        } else {
            set y_gate [dict get $gate_track $gate]
            switches_paint metal1 [expr {$x - 0.145}] $pad_bottom [expr {$x + 0.145}] [expr {$y_gate + 0.16}]
            switches_via1 $x $y_gate
            lappend points($gate) $x
        }
        incr index
    }

    # Place the logic columns, each given as pfet, nfet, gate net and the
    # left and right diffusion nets of the pfet and then of the nfet
    set columns {
        {MPA_con1 MNA_con1 con        con1_n   vdd    con1_n   con1_mid}
        {MPB_con1 MNB_con1 vdd        vdd      con1_n con1_mid vss}
        {MP_con1A MN_con1A con1_n     vdd      con1   vss      con1}
        {MP_con1B MN_con1B con1_n     vdd      con1   vss      con1}
        {MP_dis1A MN_dis1A dis1_n     vdd      dis1   vss      dis1}
        {MP_dis1B MN_dis1B dis1_n     vdd      dis1   vss      dis1}
        {MPB_dis1 MNB_dis1 vss        vdd      dis1_mid vss    dis1_n}
        {MPA_dis1 MNA_dis1 dis        dis1_mid dis1_n vss      dis1_n}
        {MP_range MN_range range_high vdd      range_low vss   range_low}
        {MPA_con2 MNA_con2 con        con2_n   vdd    con2_n   con2_mid}
        {MPB_con2 MNB_con2 range_high vdd      con2_n con2_mid vss}
        {MP_con2A MN_con2A con2_n     vdd      con2   vss      con2}
        {MP_con2B MN_con2B con2_n     vdd      con2   vss      con2}
        {MP_dis2A MN_dis2A dis2_n     vdd      dis2   vss      dis2}
        {MP_dis2B MN_dis2B dis2_n     vdd      dis2   vss      dis2}
        {MPB_dis2 MNB_dis2 range_low  vdd      dis2_mid vss    dis2_n}
        {MPA_dis2 MNA_dis2 dis        dis2_mid dis2_n vss      dis2_n}
    }
    array set drains {}
    set index 0
    foreach entry $columns {
        lassign $entry p_name n_name gate p_left p_right n_left n_right
        set x [expr {$x_first + $index * $column_pitch}]
        switches_device $p_name logic_p $x $y_p
        switches_device $n_name logic_n $x $y_n

        # Join the two gate contacts
        switches_paint metal1 [expr {$x - 0.145}] [expr {$y_n + 0.33}] [expr {$x + 0.145}] [expr {$y_p - 0.525}]
        if {[dict exists $track $gate]} {
            switches_via1 $x [dict get $track $gate]
            lappend points($gate) $x
        } elseif {$gate eq "vdd"} {
            switches_paint metal1 [expr {$x - 0.335}] [expr {$y_p - 0.755}] [expr {$x + 0.145}] [expr {$y_p - 0.525}]
            switches_paint metal1 [expr {$x - 0.335}] [expr {$y_p - 0.755}] [expr {$x - 0.105}] [expr {$y_p - 0.2}]
        } elseif {$gate eq "vss"} {
            switches_paint metal1 [expr {$x - 0.335}] [expr {$y_n + 0.33}] [expr {$x + 0.145}] [expr {$y_n + 0.56}]
            switches_paint metal1 [expr {$x - 0.335}] [expr {$y_n + 0.05}] [expr {$x - 0.105}] [expr {$y_n + 0.56}]
        }

        # Tie supplies in li and join or lift the drains beside the gate
        foreach side {-1 1} p_net [list $p_left $p_right] n_net [list $n_left $n_right] {
            set x_column [expr {$x + 0.22 * $side}]
            set x_jog [expr {$x + 0.45 * $side}]
            if {$p_net eq "vdd"} {
                switches_paint li [expr {$x_column - 0.085}] [expr {$y_p + 0.6}] [expr {$x_column + 0.085}] 14.8
            }
            if {$n_net eq "vss"} {
                switches_paint li [expr {$x_column - 0.085}] 7.9 [expr {$x_column + 0.085}] [expr {$y_n - 0.4}]
            }
            if {$p_net eq $n_net} {
                switches_paint metal1 [expr {$x_jog - 0.15}] [expr {$y_n - 0.3}] [expr {$x_jog + 0.15}] [expr {$y_p + 0.3}]
                if {[dict exists $track $p_net]} {
                    switches_via1 $x_jog [dict get $track $p_net]
                    lappend points($p_net) $x_jog
                } else {
                    lappend drains($p_net) $x_column
                }
                continue
            }
            if {[dict exists $track $p_net]} {
                set y_track [dict get $track $p_net]
                switches_paint metal1 [expr {$x_jog - 0.15}] [expr {$y_track - 0.16}] [expr {$x_jog + 0.15}] [expr {$y_p + 0.3}]
                switches_via1 $x_jog $y_track
                lappend points($p_net) $x_jog
            }
            if {[dict exists $track $n_net]} {
                set y_track [dict get $track $n_net]
                switches_paint metal1 [expr {$x_jog - 0.15}] [expr {$y_n - 0.3}] [expr {$x_jog + 0.15}] [expr {$y_track + 0.16}]
                switches_via1 $x_jog $y_track
                lappend points($n_net) $x_jog
            }
        }

        # Bridge the stack nodes to the next column in li
        set next [lindex $columns [expr {$index + 1}]]
        if {$next ne ""} {
            set x_next [expr {$x + $column_pitch}]
            if {[string match *_mid $p_right] && $p_right eq [lindex $next 3]} {
                switches_paint li [expr {$x + 0.135}] $y_p [expr {$x_next - 0.135}] [expr {$y_p + 0.3}]
            }
            if {[string match *_mid $n_right] && $n_right eq [lindex $next 5]} {
                switches_paint li [expr {$x + 0.135}] [expr {$y_n - 0.35}] [expr {$x_next - 0.135}] [expr {$y_n - 0.05}]
            }
        }
        incr index
    }

    # Run each driver output under its nfets and down between two switch gates
    set drops {}
    foreach net {con1 dis1 con2 dis2} {
        lassign [lsort -real $drains($net)] x_a x_b
        foreach x_column [list $x_a $x_b] {
            switches_paint metal1 [expr {$x_column - 0.115}] $join_bottom [expr {$x_column + 0.115}] [expr {$y_n - 0.3}]
        }
        switches_paint metal1 [expr {$x_a - 0.115}] $join_bottom [expr {$x_b + 0.115}] $join_top
        foreach slot $slots {
            if {$slot > $x_a - 0.1 && $slot < $x_b + 0.1} {
                set x_drop $slot
                break
            }
        }
        set y_gate [dict get $gate_track $net]
        switches_paint metal1 [expr {$x_drop - 0.15}] [expr {$y_gate - 0.16}] [expr {$x_drop + 0.15}] $join_top
        switches_via1 $x_drop $y_gate
        lappend points($net) $x_drop
        lappend drops $x_drop
    }

    # Strap the logic tap strip in metal1 except where the driver outputs cross it
    set x_start 0.3
    foreach x_drop [lsort -real $drops] {
        switches_paint metal1 $x_start 7.7 [expr {$x_drop - 0.35}] 8.11
        switches_paint mcon [expr {$x_start + 0.2}] 7.82 [expr {$x_drop - 0.45}] 7.99
        set x_start [expr {$x_drop + 0.35}]
    }
    switches_paint metal1 $x_start 7.7 [expr {$width - 0.3}] 8.11
    switches_paint mcon [expr {$x_start + 0.1}] 7.82 [expr {$width - 0.5}] 7.99

    # Bring the top ports down to their tracks
    set top_ports [list \
        con [expr {$x_first + 3.5 * $column_pitch}] \
        range_high [expr {$x_first + 8.5 * $column_pitch}] \
        dis [expr {$x_first + 12.5 * $column_pitch}]]
    foreach {net x} $top_ports {
        switches_paint metal2 [expr {$x - 0.15}] [expr {[dict get $track $net] - 0.16}] [expr {$x + 0.15}] $height
        switches_paint metal2 [expr {$x - 0.5}] [expr {$height - 1.0}] [expr {$x + 0.5}] $height
        lappend points($net) $x
    }

    # Bring the bottom ports up to their buses, node between the halves
    set plate1 [expr {([tcl::mathfunc::min {*}$points(top1)] + [tcl::mathfunc::max {*}$points(top1)]) / 2.0}]
    set plate2 [expr {([tcl::mathfunc::min {*}$points(top2)] + [tcl::mathfunc::max {*}$points(top2)]) / 2.0}]
    set bottom_ports [list node [expr {$width / 2.0}] $y_node top1 $plate1 $y_plate top2 $plate2 $y_plate]
    foreach {net x y} $bottom_ports {
        switches_paint metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$y + 0.16}]
    }

    # Paint the metal2 tracks and buses
    foreach net [array names points] {
        if {[dict exists $track $net]} {
            set y [dict get $track $net]
        } elseif {[dict exists $gate_track $net]} {
            set y [dict get $gate_track $net]
        } elseif {$net eq "node"} {
            set y $y_node
        } else {
            set y $y_plate
        }
        set x1 [expr {[tcl::mathfunc::min {*}$points($net)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$points($net)] + 0.2}]
        switches_paint metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    }

    # Drop vss to its rail clear of the bottom ports
    for {set x 1.5} {$x < $width - 1.2} {set x [expr {$x + 2.0}]} {
        set clear 1
        foreach {net x_port y} $bottom_ports {
            if {abs($x - $x_port) < 1.2} {
                set clear 0
            }
        }
        if {$clear} {
            switches_stack $x 0.705
        }
    }

    # Lift vdd to its rail clear of the top ports
    for {set index 0} {$index < 16} {incr index 2} {
        set x [expr {$x_first + ($index + 0.5) * $column_pitch}]
        set clear 1
        foreach {net x_port} $top_ports {
            if {abs($x - $x_port) < 0.7} {
                set clear 0
            }
        }
        if {$clear} {
            switches_stack $x 14.805
        }
    }

    # Label the ports in schematic order
    set labels [list \
        vdd metal3 [list 0 [expr {$height - 2.0}] $width $height] \
        vss metal3 [list 0 0 $width 2.0]]
    foreach {net x y} $bottom_ports {
        lappend labels $net metal2 [list [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0]
    }
    foreach {net x} $top_ports {
        lappend labels $net metal2 [list [expr {$x - 0.5}] [expr {$height - 1.0}] [expr {$x + 0.5}] $height]
    }
    set order {vdd vss node con dis range_high top1 top2}
    foreach {net layer rectangle} $labels {
        switches_box {*}$rectangle
        label $net c $layer
        port make [expr {[lsearch $order $net] + 1}]
    }

    save switches
}

# Passive field

# Mirror an x coordinate into core B
proc passives_x {side x} {
    if {$side eq "b"} {
        return [expr {260.0 - $x}]
    }
    return $x
}

# Set the box in um, mirrored for core B
proc passives_box {side x1 y1 x2 y2} {
    set left [passives_x $side $x1]
    set right [passives_x $side $x2]
    if {$left > $right} {
        lassign [list $right $left] left right
    }
    box [format %.3fum $left] [format %.3fum $y1] [format %.3fum $right] [format %.3fum $y2]
}

proc passives_paint {side layer x1 y1 x2 y2} {
    passives_box $side $x1 $y1 $x2 $y2
    paint $layer
}

# Place a kit device with its lower-left corner at x y (core A frame)
proc passives_device {side name device x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$side eq "b"} {
        sideways
        select cell $name
    }
    box 0um 0um 1um 1um
    set scale [lindex [box values] 2]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {double($x2 - $x1) / $scale}]
    if {$side eq "b"} {
        set x [expr {260.0 - $x - $width}]
    }
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
}

proc passives_port {side name x {via 1}} {
    passives_paint $side metal2 $x 203.0 [expr {$x + 2.0}] 206.0
    if {$via} {
        passives_paint $side via2 [expr {$x + 0.2}] 203.3 [expr {$x + 1.8}] 204.5
    }
    passives_box $side [expr {$x + 0.5}] 205.0 [expr {$x + 1.5}] 206.0
    label $name n metal2
    port make
}

# Substrate tap strip tied up to metal1
proc passives_tap {side x1 x2 y} {
    passives_paint $side psd $x1 $y $x2 [expr {$y + 0.5}]
    passives_paint $side psc [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.335}]
    passives_paint $side li [expr {$x1 + 0.1}] [expr {$y + 0.165}] [expr {$x2 - 0.1}] [expr {$y + 0.335}]
    passives_paint $side mcon [expr {$x1 + 0.3}] [expr {$y + 0.165}] [expr {$x2 - 0.3}] [expr {$y + 0.335}]
    passives_paint $side metal1 $x1 [expr {$y + 0.085}] $x2 [expr {$y + 0.415}]
}

# Varactor rows, gates joined on metal2 between the rows
proc passives_varactors {side} {
    set pitch_cbv 22.6
    set pitch_cg 12.6

    # Place CBV below and CG above without the kit guard ring, whose tap leaves
    # no room to extend the well. CG is cap_var_hvt too: Magic's full deck flags
    # licon.16 on every cap_var_lvt channel, the generator's own included.
    passives_device $side cbv_$side sky130_fd_pr__cap_var_hvt 0.5 1.6 \
        w 120 l 20 nf 5 guard 0
    passives_device $side cg_$side sky130_fd_pr__cap_var_hvt 0.5 124.51 \
        w 80 l 10 nf 10 guard 0

    # Merge the finger wells and extend them 0.3 um past the gate ends, because
    # the generator leaves the poly only 15 nm inside the well (varac.5)
    passives_paint $side nwell 0.5 1.3 112.23 122.81
    passives_paint $side nwell 0.5 124.21 125.23 205.72

    # Tap the substrate below and between the rows
    passives_tap $side 0.2 130.0 0.5
    passives_tap $side 0.2 130.0 123.26
    passives_paint $side metal1 0.0 0.5 0.4 156.0

    # Tap CBV top gate strips onto the src bus
    for {set i 0} {$i < 5} {incr i} {
        set x1 [expr {1.185 + $i * $pitch_cbv}]
        set x2 [expr {$x1 + 19.96}]
        passives_paint $side metal1 $x1 122.215 $x2 122.6
        passives_paint $side via1 [expr {$x1 + 0.2}] 122.27 [expr {$x2 - 0.2}] 122.53
    }
    passives_paint $side metal2 1.0 121.95 112.0 122.75

    # Tap CG bottom gate strips onto the gate_n bus
    for {set i 0} {$i < 10} {incr i} {
        set x1 [expr {1.185 + $i * $pitch_cg}]
        set x2 [expr {$x1 + 9.96}]
        passives_paint $side metal1 $x1 124.41 $x2 124.805
        passives_paint $side via1 [expr {$x1 + 0.2}] 124.48 [expr {$x2 - 0.2}] 124.74
    }
    passives_paint $side metal2 1.0 124.3 125.0 125.1

    # Strap the wells to vss away from the middle of the fingers, where the
    # generator splits the well metal1 into two narrow columns
    foreach {y nf pitch length} [list 72.0 5 $pitch_cbv 20 155.0 10 $pitch_cg 10] {
        for {set i 0} {$i < $nf} {incr i} {
            set x1 [expr {0.5 + 0.21 + $i * $pitch + 0.3}]
            set x2 [expr {0.5 + $length + 1.12 + $i * $pitch - 0.3}]
            passives_paint $side via1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
        }
        passives_paint $side via1 0.07 [expr {$y - 0.5}] 0.33 [expr {$y + 0.5}]
        passives_paint $side metal2 0.0 [expr {$y - 1.0}] 130.0 [expr {$y + 1.0}]
        passives_paint $side via2 129.4 [expr {$y - 0.5}] 130.0 [expr {$y + 0.5}]
    }
}

# CB arrays of one core, with src on metal5 and vss on metal4
proc passives_cb {side} {
    passives_device $side cb_side_$side sky130_fd_pr__cap_mim_m3_2 0.0 4.1 \
        w 27.2 l 27.2 nx 2 ny 6
    passives_device $side cb_inner_$side sky130_fd_pr__cap_mim_m3_2 65.38 4.1 \
        w 27.2 l 27.2 nx 2 ny 2

    # Join the bottom plates into one vss plane
    passives_paint $side metal4 0.0 0.0 130.0 61.9
    passives_paint $side metal4 0.0 0.0 63.38 178.7

    # Join the top plate columns below the arrays
    foreach column {0.0 32.69 65.38 98.07} {
        passives_paint $side metal5 [expr {$column + 0.48}] 0.4 [expr {$column + 27.52}] 5.7
    }
    passives_paint $side metal5 0.48 0.4 125.59 2.4

    # Bring the side columns up to the src bar
    foreach column {0.0 32.69} {
        passives_paint $side metal5 [expr {$column + 0.48}] 177.7 [expr {$column + 27.52}] 183.0
    }
    passives_paint $side metal5 0.48 181.0 101.0 183.0
}

# src and gate_n up to their ports
proc passives_risers {side} {
    # Drop src from metal5 to metal3
    passives_paint $side via4 99.2 181.2 100.8 182.8
    passives_paint $side metal4 99.0 180.8 101.0 187.0
    passives_paint $side via3 99.2 185.0 100.8 186.6
    passives_paint $side metal3 99.0 184.5 101.0 204.8

    # Lift the CBV gate bus to the src port
    passives_paint $side via2 61.7 122.1 63.3 122.6
    passives_paint $side metal3 61.5 121.95 63.5 198.0
    passives_paint $side metal3 61.5 196.0 101.0 198.0

    # Lift the CG gate bus to the gate_n port
    passives_paint $side via2 57.2 124.45 58.8 124.95
    passives_paint $side metal3 57.0 124.3 59.0 204.8

    # Run vss up from the CG strap
    passives_paint $side metal2 19.0 154.0 21.0 206.0
}

# Cs array shared by both cores
proc passives_cs {} {
    set x0 74.78
    set y0 65.0
    set pitch_x 27.91
    set pitch_y 26.45

    # Interleave the four plates as a Latin square that is its own mirror image
    # with a and b exchanged, so every plate has one unit per row and column.
    set square {
        {top1_a top2_a top2_b top1_b}
        {top2_a top1_a top1_b top2_b}
        {top1_b top2_b top2_a top1_a}
        {top2_b top1_b top1_a top2_a}
    }

    # Plate buses, core A on the left and core B mirrored
    array set bus_left {top1_a 65.3 top2_a 69.8 top2_b 187.7 top1_b 192.2}

    # Place the units, mirroring the two right columns
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            if {$column < 2} {
                set side a
                set x [expr {$x0 + $column * $pitch_x}]
            } else {
                set side b
                set x [expr {$x0 + (3 - $column) * $pitch_x}]
            }
            passives_device $side cs_${row}_$column sky130_fd_pr__cap_mim_m3_1 \
                $x [expr {$y0 + $row * $pitch_y}] w 24.85 l 24.85 nx 1 ny 1 ccov 50
        }
    }

    # Fill the bottom plate gaps and extend the plate down to the CB arrays
    passives_paint a metal3 $x0 0.5 185.22 169.6

    # Tie the plate to the CB vss plane under the bottom src bars
    passives_paint a via3 76.0 0.9 184.0 3.5

    # Give each plate one met5 strap per row, from its own bus to its own unit.
    # The square maps onto itself when mirrored with a and b exchanged, so the a
    # and b straps have equal lengths and cross the same plates, and both cores
    # see the same wiring capacitance. The via4 sits beside the MiM contact band
    # because mimcc cannot stack with via4.
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {$y0 + $row * $pitch_y}]
        if {$row % 2 == 0} {
            set tracks {top1_a top2_a top2_b top1_b}
        } else {
            set tracks {top1_b top2_b top2_a top1_a}
        }
        for {set column 0} {$column < 4} {incr column} {
            set net [lindex $square $row $column]
            set center [expr {$y + 3.2 + 6.2 * [lsearch $tracks $net]}]
            set x [expr {$x0 + $column * $pitch_x}]
            if {$column < 2} {
                passives_paint a metal4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + 6.6}] [expr {$y + 24.855}]
                set via_left [expr {$x + 1.4}]
            } else {
                passives_paint a metal4 [expr {$x + 20.11}] [expr {$y + 0.395}] [expr {$x + 26.315}] [expr {$y + 24.855}]
                set via_left [expr {$x + 21.71}]
            }
            set via_right [expr {$via_left + 3.6}]
            passives_paint a via4 $via_left [expr {$center - 0.59}] $via_right [expr {$center + 0.59}]

            # Run the strap back to the bus
            set bus $bus_left($net)
            if {[string match *_a $net]} {
                passives_paint a metal5 $bus [expr {$center - 0.8}] [expr {$via_right + 0.4}] [expr {$center + 0.8}]
            } else {
                passives_paint a metal5 [expr {$via_left - 0.4}] [expr {$center - 0.8}] [expr {$bus + 2.5}] [expr {$center + 0.8}]
            }
            passives_paint a via4 [expr {$bus + 0.2}] [expr {$center - 0.59}] [expr {$bus + 2.3}] [expr {$center + 0.59}]
        }
    }

    # Run the buses up and over to the ports
    foreach side {a b} {
        passives_paint $side metal4 65.3 67.0 67.8 177.0
        passives_paint $side metal4 65.3 175.0 113.0 177.0
        passives_paint $side metal4 111.0 175.0 113.0 200.5
        passives_paint $side metal4 69.8 73.2 72.3 173.0
        passives_paint $side metal4 69.8 171.0 123.0 173.0
        passives_paint $side metal4 121.0 171.0 123.0 200.5
        foreach x {111.0 121.0} {
            passives_paint $side via3 [expr {$x + 0.2}] 198.8 [expr {$x + 1.8}] 200.3
            passives_paint $side metal3 $x 198.5 [expr {$x + 2.0}] 204.8
        }
    }
}

proc draw_passives {} {
    load passives -force
    select top cell
    edit

    foreach side {a b} {
        puts "passives: core [string toupper $side] varactors, CB and risers"
        passives_varactors $side
        passives_cb $side
        passives_risers $side
    }
    puts "passives: Cs array"
    passives_cs

    # Ports on the top edge, left to right
    passives_port a vss 19.0 0
    passives_port a gate_n_a 57.0
    passives_port a src_a 99.0
    passives_port a top1_a 111.0
    passives_port a top2_a 121.0
    passives_port b top2_b 121.0
    passives_port b top1_b 111.0
    passives_port b src_b 99.0
    passives_port b gate_n_b 57.0
    passives_port b vss 19.0 0

    select clear
    save passives
    puts "passives: saved"
}

# Pair assembly

proc pair_rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

proc pair_via2 {x y} {
    pair_rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    pair_rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    pair_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Vertical metal2 from y1 to y2, 0.6 um wide
proc pair_riser {x y1 y2} {
    pair_rect metal2 [expr {$x - 0.3}] [expr {min($y1, $y2)}] [expr {$x + 0.3}] [expr {max($y1, $y2)}]
}

# One net in a channel: a metal3 track at y joined by a riser from each pin
proc pair_net {y pins} {
    set xs {}
    foreach {x from} $pins {
        pair_riser $x $from $y
        pair_via2 $x $y
        lappend xs $x
    }
    pair_rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {$y - 0.4}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$y + 0.4}]
}

proc pair_label {name layer x1 y1 x2 y2 {index ""}} {
    pair_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# Place a cell with its lower-left corner at (x, y), mirrored left-right on request
proc pair_place {cell name x y {mirror 0}} {
    box [format %.3f $x]um [format %.3f $y]um [format %.3f $x]um [format %.3f $y]um
    getcell $cell
    if {$mirror} {
        sideways
    }
    identify $name
    select clear
}

proc draw_corepair {} {
    load cgm_corepair -force
    select top cell
    edit

    # Cell sizes and the floorplan
    set core_width 79.0
    set core_height 59.2
    set switch_width 24.8
    set switch_height 16.6
    set field_width 260.0
    set field_height 206.0
    set band 220.0
    set core_a 19.0
    set core_b [expr {$field_width - $core_a - $core_width}]
    set switch_a [expr {$core_a + $core_width + 5.0}]
    set switch_b [expr {$field_width - $switch_a - $switch_width}]
    set top [expr {$band + $core_height}]

    # Place the passive field, then the band mirrored about the centre line
    pair_place passives field 0 0
    pair_place core core_a $core_a $band
    pair_place switches switches_a $switch_a $band
    pair_place switches switches_b $switch_b $band 1
    pair_place core core_b $core_b $band 1

    # Pin centres of the band cells, as drawn in each cell
    set core_pin {src 15.395 detect 29.425 gate_n 39.165 gate_p 73.705 range_high 23.15 out 55.6 \
        en 62.0 en_n 63.5 started 70.22}
    set switch_pin {top1 8.2 node 12.4 top2 16.6 con 6.1 range_high 13.1 dis 18.7}
    foreach side {a b} {
        foreach {pin x} $core_pin {
            if {$side eq "a"} {
                set core_x($pin,a) [expr {$core_a + $x}]
            } else {
                set core_x($pin,b) [expr {$core_b + $core_width - $x}]
            }
        }
        foreach {pin x} $switch_pin {
            if {$side eq "a"} {
                set switch_x($pin,a) [expr {$switch_a + $x}]
            } else {
                set switch_x($pin,b) [expr {$switch_b + $switch_width - $x}]
            }
        }
    }
    set field_pin {vss 20.0 gate_n 58.0 src 100.0 top1 112.0 top2 122.0}
    foreach {pin x} $field_pin {
        set field_x($pin,a) $x
        set field_x($pin,b) [expr {$field_width - $x}]
    }

    # Lower channel: plates, src and the field's vss
    set field_top [expr {$field_height - 0.5}]
    set band_pin [expr {$band + 0.5}]
    foreach side {a b} {
        pair_net 208.5 [list $switch_x(top1,$side) $band_pin $field_x(top1,$side) $field_top]
        pair_net 211.0 [list $switch_x(top2,$side) $band_pin $field_x(top2,$side) $field_top]
        pair_net 213.5 [list $core_x(src,$side) $band_pin $switch_x(node,$side) $band_pin \
            $field_x(src,$side) $field_top]
        pair_riser $core_x(gate_n,$side) $field_top $band_pin
    }
    pair_net 216.5 [list $field_x(vss,a) $field_top $field_x(vss,b) $field_top]

    # Join the lower vss track to the band's vss rails at both ends
    pair_rect metal3 0.5 216.0 2.5 [expr {$band + 2.0}]
    pair_rect metal3 [expr {$field_width - 2.5}] 216.0 [expr {$field_width - 0.5}] [expr {$band + 2.0}]
    pair_rect metal3 0.5 $band [expr {$field_width - 0.5}] [expr {$band + 2.0}]

    # vdd rail over the band, strapped down to the switch rails
    pair_rect metal3 $core_a [expr {$top - 2.0}] [expr {$core_b + $core_width}] $top
    set switch_rail [expr {$band + $switch_height - 2.0}]
    pair_rect metal3 $switch_a $switch_rail [expr {$switch_a + 1.5}] $top
    pair_rect metal3 [expr {$switch_b + $switch_width - 1.5}] $switch_rail \
        [expr {$switch_b + $switch_width}] $top

    # Upper channel: output, range, the two clock phases and the enables
    set core_top [expr {$top - 0.5}]
    set switch_top [expr {$band + $switch_height - 0.5}]
    pair_net [expr {$top + 2.3}] [list $core_x(out,a) $core_top $core_x(out,b) $core_top]
    pair_net [expr {$top + 4.8}] [list $core_x(range_high,a) $core_top $core_x(range_high,b) $core_top \
        $switch_x(range_high,a) $switch_top $switch_x(range_high,b) $switch_top]
    pair_net [expr {$top + 7.3}] [list $switch_x(con,a) $switch_top $switch_x(dis,b) $switch_top]
    pair_net [expr {$top + 9.8}] [list $switch_x(dis,a) $switch_top $switch_x(con,b) $switch_top]
    pair_net [expr {$top + 12.3}] [list $core_x(en,a) $core_top $core_x(en,b) $core_top]
    pair_net [expr {$top + 14.8}] [list $core_x(en_n,a) $core_top $core_x(en_n,b) $core_top]

    # Take started along the ph1 height and up to the top edge, clear of en and en_n
    # The ph1 track itself starts at the switch cells, 19 um further in.
    set started_top [expr {$top + 14.8}]
    foreach side {a b} x [list 78.0 [expr {$field_width - 78.0}]] {
        pair_net [expr {$top + 7.3}] [list $core_x(started,$side) $core_top $x $started_top]
        pair_via2 $x $started_top
        set started_pin($side) $x
    }

    # Ports in the schematic's order
    pair_label vdd metal3 $core_a [expr {$top - 2.0}] [expr {$core_a + 2.0}] $top 1
    pair_label vss metal3 1.0 $band 3.0 [expr {$band + 2.0}] 2
    set x [expr {$switch_x(con,a) + 1.0}]
    pair_label ph1 metal3 $x [expr {$top + 6.9}] [expr {$x + 1.0}] [expr {$top + 7.7}] 3
    set x [expr {$switch_x(dis,a) + 1.0}]
    pair_label ph2 metal3 $x [expr {$top + 9.4}] [expr {$x + 1.0}] [expr {$top + 10.2}] 4
    set x [expr {$core_x(range_high,a) + 1.0}]
    pair_label range_high metal3 $x [expr {$top + 4.4}] [expr {$x + 1.0}] [expr {$top + 5.2}] 5
    set x [expr {$core_x(out,a) + 1.0}]
    pair_label out metal3 $x [expr {$top + 1.9}] [expr {$x + 1.0}] [expr {$top + 2.7}] 6
    set x [expr {$core_x(en_n,a) + 1.0}]
    pair_label en metal3 $x [expr {$top + 11.9}] [expr {$x + 1.0}] [expr {$top + 12.7}] 7
    pair_label en_n metal3 $x [expr {$top + 14.4}] [expr {$x + 1.0}] [expr {$top + 15.2}] 8
    set index 9
    foreach side {a b} {
        set x $started_pin($side)
        pair_label started_$side metal3 [expr {$x - 0.5}] [expr {$top + 14.4}] [expr {$x + 0.5}] \
            [expr {$top + 15.2}] $index
        incr index
    }

    # Probe nets, labelled so that they keep their names in the extraction
    foreach side {a b} {
        set x $switch_x(top1,$side)
        pair_label top1_$side metal3 [expr {$x - 0.3}] 208.1 [expr {$x + 0.3}] 208.9
        set x $switch_x(top2,$side)
        pair_label top2_$side metal3 [expr {$x - 0.3}] 210.6 [expr {$x + 0.3}] 211.4
        set x $switch_x(node,$side)
        pair_label src_$side metal3 [expr {$x - 0.3}] 213.1 [expr {$x + 0.3}] 213.9
        set x $core_x(gate_n,$side)
        pair_label gate_n_$side metal2 [expr {$x - 0.3}] 210.0 [expr {$x + 0.3}] 211.0
        foreach pin {gate_p detect} {
            set x $core_x($pin,$side)
            pair_label ${pin}_$side metal2 [expr {$x - 0.5}] $band [expr {$x + 0.5}] [expr {$band + 1.0}]
        }
    }

    select clear
    save cgm_corepair
}

# Draw every cell and write the pair's GDS into the working folder
draw_core
draw_switches
draw_passives
draw_corepair
load cgm_corepair
gds write cgm_corepair.gds
puts "layout: wrote cgm_corepair.gds"
quit -noprompt
