# ============================================================================
# tx_drvcore.tcl  driver core drawn from the kit's device generators
# ============================================================================
# Run from the project root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tx_drvcore.tcl
# Writes build/layout/tx_drvcore.gds. Coordinates are in um.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

# a saved view of an earlier run would be loaded under the new paint
file delete -force tx_drvcore.mag
load tx_drvcore
snap internal

# ----------------------------------------------------------------------------
# Painting helpers
# ----------------------------------------------------------------------------

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# vertical met2 line, as wide as a via2 pad so that no notch is left
proc vm2 {x y1 y2} {
    rect metal2 [expr {$x - 0.19}] [expr {min($y1, $y2)}] [expr {$x + 0.19}] [expr {max($y1, $y2)}]
}

# horizontal met3 track, 0.38 wide
proc hm3 {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
}

# met1 rail with a contacted tap strip under it
proc tap_rail {kind x1 x2 yc} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff    [expr {$x1 + 0.2}] [expr {$yc - 0.35}] [expr {$x2 - 0.2}] [expr {$yc + 0.35}]
    rect $cont    [expr {$x1 + 0.3}] [expr {$yc - 0.17}] [expr {$x2 - 0.3}] [expr {$yc + 0.17}]
    rect locali   [expr {$x1 + 0.3}] [expr {$yc - 0.25}] [expr {$x2 - 0.3}] [expr {$yc + 0.25}]
    rect mcon     [expr {$x1 + 0.4}] [expr {$yc - 0.17}] [expr {$x2 - 0.4}] [expr {$yc + 0.17}]
    rect metal1   $x1 [expr {$yc - 0.3}] $x2 [expr {$yc + 0.3}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# device generator: builds the cell once and returns its name
proc device {generator args} {
    box 0 0 0 0
    set params [sky130::${generator}_defaults]
    foreach {key value} $args { dict set params $key $value }
    magic::gencell sky130::$generator scratch {*}$params
    select cell scratch
    set cell [instance list celldef]
    delete
    return $cell
}

# places a generated cell with its own origin at x y
proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# ----------------------------------------------------------------------------
# Group devices
# ----------------------------------------------------------------------------
# Every group is one cell of six multi-finger devices. The generator leaves
# its diffusion strips in li, so each strip gets mcon and met1 here and via1
# only where its net's met2 strap crosses it. Source and sink keep their
# drains (sp, sn) on the inner odd strips, and the switches put the pad on
# their odd strips, so the pads and the nodes that hang on them see as
# little junction as the fingers allow. The l = 0.15 n switches get gate
# contacts on alternate sides, joined by a bar on each side.

proc group_devices {units} {
    set fingers [expr {2 * $units}]
    return [list \
        source [device sky130_fd_pr__pfet_01v8     w 6 l 0.35 nf $fingers guard 0 topc 0 botc 1 viasrc 0 viadrn 0] \
        switch_p [device sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf $units guard 0 topc 1 botc 0 viasrc 0 viadrn 0] \
        switch_n [device sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf $units guard 0 topc 1 botc 1 viasrc 0 viadrn 0] \
        sink [device sky130_fd_pr__nfet_01v8_lvt w 3 l 0.5  nf $fingers guard 0 topc 1 botc 0 viasrc 0 viadrn 0]]
}

# finger pitch of each generated device
set pitch_p   0.64
set pitch_n   0.48
set pitch_k   0.79

# x of diffusion strip k of an nf-finger device centred on xc
proc strip_x {xc nf pitch k} {
    return [expr {$xc + ($k - $nf / 2.0) * $pitch}]
}

# mcon and met1 along a strip
proc strip_metal {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    rect mcon   [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
}

# met2 strap over a row, with via1 on every strip of the given parity
proc strap {xc nf pitch parity y height} {
    set x1 [strip_x $xc $nf $pitch 0]
    set x2 [strip_x $xc $nf $pitch $nf]
    rect metal2 [expr {$x1 - 0.16}] [expr {$y - $height / 2.0}] [expr {$x2 + 0.16}] [expr {$y + $height / 2.0}]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [strip_x $xc $nf $pitch $k]
        rect via1 [expr {$x - 0.13}] [expr {$y - $height / 2.0 + 0.03}] [expr {$x + 0.13}] [expr {$y + $height / 2.0 - 0.03}]
        rect metal1 [expr {$x - 0.16}] [expr {$y - $height / 2.0}] [expr {$x + 0.16}] [expr {$y + $height / 2.0}]
    }
}

# met3 verticals from one strap to another, at the given x
proc riser {xs y1 y2} {
    foreach x $xs {
        rect metal3 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.19}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.19}]
        via2 $x $y1
        via2 $x $y2
    }
}

# One row of switches, the left device (to txp) left of the cell's centre
# and the right one (to txn) right of it. Each gets strip metal and a strap
# for its pad (odd strips) and for the row's node (even strips), and one
# strap joins the node of both. Offsets are from the row's centre line.
proc switch_row {cell xc units pitch width y strip_low strip_high node pad height} {
    set width [expr {$width + ($units - 1) * $pitch}]
    set x_left [expr {$xc - 0.6 - $width / 2.0}]
    set x_right [expr {$xc + 0.6 + $width / 2.0}]
    foreach x [list $x_left $x_right] {
        place $cell $x $y
        for {set k 0} {$k <= $units} {incr k} {
            strip_metal [strip_x $x $units $pitch $k] [expr {$y + $strip_low}] [expr {$y + $strip_high}]
        }
        strap $x $units $pitch 0 [expr {$y + $node}] $height
        strap $x $units $pitch 1 [expr {$y + $pad}] $height
    }
    rect metal2 [expr {[strip_x $x_left $units $pitch 0] - 0.16}] [expr {$y + $node - $height / 2.0}] \
                [expr {[strip_x $x_right $units $pitch $units] + 0.16}] [expr {$y + $node + $height / 2.0}]
    return [list $x_left $x_right]
}

# points at most spacing apart across a strap, each inside it, at least 1 um
# apart so that the via pads of two risers never merge, and on a 10 nm grid
# so that no via loses its last 5 nm to the grid
proc spread {x1 x2 spacing} {
    set span [expr {$x2 - $x1}]
    set count [expr {max(1, min(int(ceil($span / $spacing)), int($span / 1.0)))}]
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [expr {round(100 * ($x1 + $span * ($i + 0.5) / $count)) / 100.0}]
    }
    return $points
}

# ----------------------------------------------------------------------------
# Floorplan of the array
# ----------------------------------------------------------------------------
# Rows from the bottom: vss rail, n gate tracks, sinks, n switches, pad
# buses, p switches, sources, p gate tracks, vdd rail. The group cells sit
# side by side against the OTA end of the array. In each cell the left
# switches (PL, NL) take the left half of their rows and the right ones the
# right half, and the switch gates leave through a side channel on each
# side of the cell.

set x_end    156.0

set y_vss    0.6
set y_ngate  2.6
set y_sink   28.3
set y_ntap   30.9
set y_nsw    33.3
set y_txp    35.7
set y_txn    39.8
set y_psw    43.2
set y_ptap   46.7
set y_source 51.0
set y_pgate  61.0
set y_vdd    84.1

# gate tracks on met3 at 1.4 um pitch, the two lines of a segment side by
# side
proc gate_track {kind segment} {
    global y_pgate y_ngate
    switch -- $kind {
        gpl { return [expr {$y_pgate + 2.8 * $segment}] }
        gpr { return [expr {$y_pgate + 2.8 * $segment + 1.4}] }
        gnr { return [expr {$y_ngate + 2.8 * $segment}] }
        gnl { return [expr {$y_ngate + 2.8 * $segment + 1.4}] }
    }
}

# met2 to met4 at one point, met3 pad kept above its least area
proc via23 {x y} {
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Group cells from left to right: segment index and units. The post and
# pre ladders sit between the two main groups.
set groups {0 17  5 8  4 4  3 2  2 1  6 1  7 2  1 17}

# widths of a cell's rows, the sink row being the widest
proc cell_core {units} {
    global pitch_p pitch_n pitch_k
    set sink   [expr {1.33 + (2 * $units - 1) * $pitch_k}]
    set source [expr {1.29 + (2 * $units - 1) * $pitch_p}]
    set psw    [expr {2 * (1.29 + ($units - 1) * $pitch_p) + 1.2}]
    set nsw    [expr {2 * (1.02 + ($units - 1) * $pitch_n) + 1.2}]
    return [expr {max($sink, $source, $psw, $nsw)}]
}

set channel 1.4
set gap     0.6
set x_array $x_end
foreach {s units} $groups {
    set x_array [expr {$x_array - [cell_core $units] - 2 * $channel - $gap}]
}
set x_array [expr {$x_array + $gap}]

# ----------------------------------------------------------------------------
# Group cells
# ----------------------------------------------------------------------------

set x_cell $x_array
set gate_end {}
foreach {s units} $groups {
    set core [cell_core $units]
    set xc   [expr {$x_cell + $channel + $core / 2.0}]
    set x_l  [expr {$x_cell + 0.45}]
    set x_r  [expr {$x_cell + 2 * $channel + $core - 0.45}]
    dict set gate_end $s [list $x_l $x_r]
    set cell [group_devices $units]
    set nf   [expr {2 * $units}]

    # source: odd strips sp, even strips vdd
    place [dict get $cell source] $xc $y_source
    for {set k 0} {$k <= $nf} {incr k} {
        strip_metal [strip_x $xc $nf $pitch_p $k] [expr {$y_source - 2.75}] [expr {$y_source + 3.1}]
    }
    strap $xc $nf $pitch_p 1 [expr {$y_source - 1.9}] 0.9
    strap $xc $nf $pitch_p 0 [expr {$y_source + 2.3}] 1.2

    # sink: odd strips sn, even strips vss
    place [dict get $cell sink] $xc $y_sink
    for {set k 0} {$k <= $nf} {incr k} {
        strip_metal [strip_x $xc $nf $pitch_k $k] [expr {$y_sink - 1.6}] [expr {$y_sink + 1.3}]
    }
    strap $xc $nf $pitch_k 1 [expr {$y_sink + 0.75}] 0.7
    strap $xc $nf $pitch_k 0 [expr {$y_sink - 1.05}] 0.9

    # p switches: PL left of centre, PR right, even strips sp, odd strips pad
    lassign [switch_row [dict get $cell switch_p] $xc $units $pitch_p 1.29 $y_psw -2.1 1.75 1.0 -1.3 0.9] x_pl x_pr

    # n switches: NL left, NR right, even strips sn, odd strips pad
    lassign [switch_row [dict get $cell switch_n] $xc $units $pitch_n 1.02 $y_nsw -0.95 0.95 -0.5 0.5 0.5] x_nl x_nr

    # sp and sn stay in the cell, on met3 risers between the rows
    set x1 [expr {max([strip_x $xc $nf $pitch_p 0], [strip_x $x_pl $units $pitch_p 0]) + 0.3}]
    set x2 [expr {min([strip_x $xc $nf $pitch_p $nf], [strip_x $x_pr $units $pitch_p $units]) - 0.3}]
    riser [spread $x1 $x2 2.5] [expr {$y_psw + 1.0}] [expr {$y_source - 1.9}]
    set x1 [expr {max([strip_x $xc $nf $pitch_k 0], [strip_x $x_nl $units $pitch_n 0]) + 0.3}]
    set x2 [expr {min([strip_x $xc $nf $pitch_k $nf], [strip_x $x_nr $units $pitch_n $units]) - 0.3}]
    riser [spread $x1 $x2 2.5] [expr {$y_nsw - 0.5}] [expr {$y_sink + 0.75}]

    # pads: each switch's pad strap down or up to its bus, one riser for
    # about every 2.5 units so that no via2 or via3 carries more than 0.4 mA
    # of an idle group's DC
    foreach {x_p x_n y_bus} [list $x_pl $x_nl $y_txp $x_pr $x_nr $y_txn] {
        set x1 [expr {max([strip_x $x_p $units $pitch_p 0], [strip_x $x_n $units $pitch_n 0])}]
        set x2 [expr {min([strip_x $x_p $units $pitch_p $units], [strip_x $x_n $units $pitch_n $units])}]
        foreach x [spread $x1 $x2 1.2] {
            rect metal3 [expr {$x - 0.3}] [expr {$y_nsw + 0.31}] [expr {$x + 0.3}] [expr {$y_psw - 1.11}]
            via2 $x [expr {$y_nsw + 0.5}]
            via2 $x [expr {$y_psw - 1.3}]
            via3 $x $y_bus
        }
    }

    # supplies: met2 risers from the source and sink straps to the rails
    set x1 [expr {[strip_x $xc $nf $pitch_p 0] + 0.2}]
    set x2 [expr {[strip_x $xc $nf $pitch_p $nf] - 0.2}]
    foreach x [spread $x1 $x2 3.0] {
        rect metal2 [expr {$x - 0.3}] [expr {$y_source + 2.3}] [expr {$x + 0.3}] $y_vdd
    }
    set x1 [expr {[strip_x $xc $nf $pitch_k 0] + 0.2}]
    set x2 [expr {[strip_x $xc $nf $pitch_k $nf] - 0.2}]
    foreach x [spread $x1 $x2 3.0] {
        rect metal2 [expr {$x - 0.3}] $y_vss [expr {$x + 0.3}] [expr {$y_sink - 1.05}]
    }

    # p switch gates: top contacts on a bar out to the side channel
    set g_pl [expr {[strip_x $x_pl $units $pitch_p 0] + $pitch_p / 2.0}]
    set g_pr [expr {[strip_x $x_pr $units $pitch_p $units] - $pitch_p / 2.0}]
    rect metal1 [expr {$x_l - 0.16}] [expr {$y_psw + 2.025}] [expr {$g_pl + ($units - 1) * $pitch_p + 0.155}] [expr {$y_psw + 2.255}]
    rect metal1 [expr {$g_pr - ($units - 1) * $pitch_p - 0.155}] [expr {$y_psw + 2.025}] [expr {$x_r + 0.16}] [expr {$y_psw + 2.255}]
    foreach {x kind} [list $x_l gpl $x_r gpr] {
        via1 $x [expr {$y_psw + 2.14}]
        vm2 $x [expr {$y_psw + 2.14}] [gate_track $kind $s]
        via2 $x [gate_track $kind $s]
    }

    # n switch gates: contacts on both sides, two bars joined in the channel
    foreach {x x_edge kind} [list $x_nl $x_l gnl $x_nr $x_r gnr] {
        set g1 [expr {[strip_x $x $units $pitch_n 0] + $pitch_n / 2.0 - 0.165}]
        set g2 [expr {[strip_x $x $units $pitch_n $units] - $pitch_n / 2.0 + 0.165}]
        set xa [expr {min($g1, $x_edge - 0.16)}]
        set xb [expr {max($g2, $x_edge + 0.16)}]
        rect metal1 $xa [expr {$y_nsw + 1.16}] $xb [expr {$y_nsw + 1.39}]
        rect metal1 $xa [expr {$y_nsw - 1.39}] $xb [expr {$y_nsw - 1.16}]
        rect metal1 [expr {$x_edge - 0.16}] [expr {$y_nsw - 1.39}] [expr {$x_edge + 0.16}] [expr {$y_nsw + 1.39}]
        via1 $x_edge [expr {$y_nsw - 1.6}]
        rect metal1 [expr {$x_edge - 0.16}] [expr {$y_nsw - 1.76}] [expr {$x_edge + 0.16}] [expr {$y_nsw - 1.16}]
        vm2 $x_edge [expr {$y_nsw - 1.6}] [gate_track $kind $s]
        via2 $x_edge [gate_track $kind $s]
    }

    set x_cell [expr {$x_cell + 2 * $channel + $core + $gap}]
}

# ----------------------------------------------------------------------------
# Rails, bars and tracks of the array
# ----------------------------------------------------------------------------

# Supply rails: met1 to met4, 2.4 um wide, with via bars along their length,
# because the 8 mA of the array flows along them to the ports.
foreach {kind y x2} [list p $y_vss $x_end n $y_vdd 203.4] {
    tap_rail $kind -2.0 $x_end $y
    foreach layer {metal1 metal2 metal3 metal4} {
        rect $layer -2.0 [expr {$y - 1.2}] $x2 [expr {$y + 1.2}]
    }
    foreach contact {via1 via2 via3} {
        rect $contact -1.8 [expr {$y - 0.9}] [expr {$x2 - 0.2}] [expr {$y + 0.9}]
    }
}

# well and substrate taps between the rows, strapped in met1 and joined to
# the rails at both ends of the row
foreach {kind y y_rail} [list p $y_ntap $y_vss n $y_ptap $y_vdd] {
    tap_rail $kind -2.0 $x_end $y
    rect metal1 -2.0 [expr {min($y, $y_rail)}] -0.8 [expr {max($y, $y_rail)}]
    via1 156.6 $y
    vm2 156.6 $y $y_rail
    via1 156.6 $y_rail
}

# sink gates (vng) and source gates (vbp), one bar each along the row
rect metal1 0.8 [expr {$y_sink + 1.505}] 160.0 [expr {$y_sink + 1.935}]
rect metal1 0.8 [expr {$y_source - 3.455}] 160.0 [expr {$y_source - 3.025}]

# nwell over p switches, sources and p gate tracks
rect nwell -2.0 [expr {$y_psw - 2.49}] $x_end [expr {$y_vdd + 0.9}]

# gate tracks from the ports to their group's side channels
dict for {s ends} $gate_end {
    lassign $ends x_l x_r
    foreach {kind x} [list gpl $x_l gnl $x_l gpr $x_r gnr $x_r] {
        hm3 [gate_track $kind $s] -3.0 [expr {$x + 0.25}]
    }
}

# pad buses on met4, 2 um wide for the 8 mA that reaches the terminations
rect metal4 [expr {$x_array - 0.5}] [expr {$y_txp - 1.0}] 206.0 [expr {$y_txp + 1.0}]
rect metal4 [expr {$x_array - 0.5}] [expr {$y_txn - 1.0}] 206.0 [expr {$y_txn + 1.0}]

# ----------------------------------------------------------------------------
# Terminations
# ----------------------------------------------------------------------------
# Twelve units under the pad buses, next to the pad ends, txp and txn
# alternating. Lower heads go to their bus, upper heads share the vcm bar.

set termination [device sky130_fd_pr__res_high_po_2p85 l 1.45 guard 0]
set y_term [expr {($y_txp + $y_txn) / 2}]
for {set unit 0} {$unit < 12} {incr unit} {
    set xr [expr {160.5 + 4.0 * $unit}]
    place $termination $xr $y_term
    set y_bus [expr {$unit % 2 ? $y_txn : $y_txp}]
    rect metal2 [expr {$xr - 1.2}] [expr {$y_term - 2.6}] [expr {$xr + 1.2}] [expr {$y_term - 2.0}]
    rect via1   [expr {$xr - 1.1}] [expr {$y_term - 2.45}] [expr {$xr + 1.1}] [expr {$y_term - 2.15}]
    rect metal2 [expr {$xr - 0.5}] [expr {$y_term - 2.6}] [expr {$xr + 0.5}] [expr {$y_bus + 0.45}]
    rect metal3 [expr {$xr - 0.5}] [expr {$y_bus - 0.45}] [expr {$xr + 0.5}] [expr {$y_bus + 0.45}]
    rect via2   [expr {$xr - 0.4}] [expr {$y_bus - 0.35}] [expr {$xr + 0.4}] [expr {$y_bus + 0.35}]
    rect via3   [expr {$xr - 0.4}] [expr {$y_bus - 0.35}] [expr {$xr + 0.4}] [expr {$y_bus + 0.35}]
}
rect metal1 158.3 [expr {$y_term + 2.1}] 206.0 [expr {$y_term + 2.745}]

# ----------------------------------------------------------------------------
# Common-mode OTA
# ----------------------------------------------------------------------------
# Devices in one row inside their own guard rings. Drains and sources rise
# on met2 to the upper tracks, gates fall to the lower tracks.

set tail_p   [device sky130_fd_pr__pfet_01v8     w 0.78 l 0.35 nf 1 guard 1 topc 0 botc 1 viagt 100]
set input_p  [device sky130_fd_pr__pfet_01v8_lvt w 4    l 0.35 nf 4 guard 1 topc 0 botc 1 viagt 100]
set mirror_n [device sky130_fd_pr__nfet_01v8_lvt w 1    l 2    nf 1 guard 1 topc 0 botc 1 viagt 100]
set degen    [device sky130_fd_pr__res_high_po_0p35 l 4.9 guard 0]

set y_ota 51.5
set upper {}
foreach {net dy} {vss 5.4 vdd 6.1 otail 6.8 osrc1 7.5 osrc2 8.2 omir 8.9 vng 9.6} {
    lappend upper $net [expr {$y_ota + $dy}]
}
set lower {}
foreach {net dy} {vbp -5.4 vcm -6.1 vcmref -6.8 omir -7.5} {
    lappend lower $net [expr {$y_ota + $dy}]
}

foreach {net y} $upper { hm3 $y 160.0 192.2 }
foreach {net y} $lower { hm3 $y 159.0 192.2 }
hm3 [dict get $upper vng] 157.3 160.0
hm3 [dict get $upper vss] 192.2 206.7
hm3 [dict get $upper vdd] 192.2 195.2
hm3 [dict get $lower vcm] 158.3 159.0

proc rise {x y net} {
    global upper
    via1 $x $y
    vm2 $x $y [dict get $upper $net]
    via2 $x [dict get $upper $net]
}
proc fall {x y net} {
    global lower
    via1 $x $y
    vm2 $x $y [dict get $lower $net]
    via2 $x [dict get $lower $net]
}

# tail
set x0 162.0
place $tail_p $x0 $y_ota
rise [expr {$x0 - 0.32}] [expr {$y_ota + 0.35}] vdd
via1 [expr {$x0 - 0.32}] [expr {$y_ota + 1.045}]
rise [expr {$x0 + 0.32}] [expr {$y_ota + 0.35}] otail
rect metal1 [expr {$x0 - 0.155}] [expr {$y_ota - 1.66}] [expr {$x0 + 0.155}] [expr {$y_ota - 0.415}]
fall $x0 [expr {$y_ota - 1.5}] vbp

# input pair, each in its own well tied to the tail
foreach {x0 gate source drain} {167.3 vcm osrc1 omir 172.9 vcmref osrc2 vng} {
    place $input_p $x0 $y_ota
    foreach {dx net} [list -1.28 $source -0.64 $drain 0 $source 0.64 $drain 1.28 $source] {
        rise [expr {$x0 + $dx}] [expr {$y_ota + 1.9}] $net
    }
    rect metal1 [expr {$x0 - 2.3}] [expr {$y_ota + 2.54}] [expr {$x0 - 1.8}] [expr {$y_ota + 2.77}]
    rise [expr {$x0 - 2.1}] [expr {$y_ota + 2.655}] otail
    rect metal1 [expr {$x0 - 1.115}] [expr {$y_ota - 2.255}] [expr {$x0 + 1.115}] [expr {$y_ota - 2.025}]
    rect metal1 [expr {$x0 - 0.16}] [expr {$y_ota - 3.26}] [expr {$x0 + 0.16}] [expr {$y_ota - 2.025}]
    fall $x0 [expr {$y_ota - 3.1}] $gate
}

# degeneration, tail side up
foreach {x0 source} {177.5 osrc1 179.5 osrc2} {
    place $degen $x0 $y_ota
    rise $x0 [expr {$y_ota + 4.2}] otail
    via1 $x0 [expr {$y_ota - 4.2}]
    rect metal2 [expr {$x0 - 0.15}] [expr {$y_ota - 4.35}] [expr {$x0 + 0.85}] [expr {$y_ota - 4.05}]
    vm2 [expr {$x0 + 0.7}] [expr {$y_ota - 4.2}] [dict get $upper $source]
    via2 [expr {$x0 + 0.7}] [dict get $upper $source]
}

# mirror load
foreach {x0 drain} {184.0 omir 189.0 vng} {
    place $mirror_n $x0 $y_ota
    rise [expr {$x0 - 1.145}] [expr {$y_ota + 0.3}] $drain
    rise [expr {$x0 + 1.145}] [expr {$y_ota + 0.3}] vss
    via1 [expr {$x0 + 1.145}] [expr {$y_ota + 1.13}]
    rect metal1 [expr {$x0 - 0.16}] [expr {$y_ota - 1.76}] [expr {$x0 + 0.16}] [expr {$y_ota - 0.505}]
    fall $x0 [expr {$y_ota - 1.6}] omir
}

# mirror gate track to its drain track
vm2 192.0 [dict get $lower omir] [dict get $upper omir]
via2 192.0 [dict get $lower omir]
via2 192.0 [dict get $upper omir]

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Source gate decoupling sits over the vdd rail, the Miller capacitor under
# the vss rail. Top plates join on a met4 strap, bottom plates on met3.

set decouple [device sky130_fd_pr__cap_mim_m3_1 w 26.5 l 26.5 nx 1 ny 1]
set y_dec [expr {$y_vdd + 3.3 + 13.45}]
for {set unit 0} {$unit < 7} {incr unit} {
    set xc [expr {12.18 + 29.5 * $unit}]
    place $decouple $xc $y_dec
    rect metal4 [expr {$xc - 13.0}] [expr {$y_vdd + 2.6}] [expr {$xc + 11.0}] [expr {$y_dec - 13.055}]
}
rect metal3 -2.0 $y_vdd 203.4 [expr {$y_dec - 13.45}]
rect metal4 -4.3 [expr {$y_vdd + 1.8}] 203.4 [expr {$y_vdd + 2.6}]

set miller [device sky130_fd_pr__cap_mim_m3_1 w 25 l 25 nx 1 ny 1]
set y_miller -15.7
for {set unit 0} {$unit < 4} {incr unit} {
    set xc [expr {142.0 - 28.1 * $unit}]
    place $miller $xc $y_miller
    rect metal4 [expr {$xc - 13.0}] [expr {$y_miller + 12.305}] [expr {$xc + 11.0}] -2.6
}
rect metal4 44.0 -2.6 158.0 -1.8
rect metal3 44.0 [expr {$y_miller - 13.5}] 158.7 [expr {$y_miller - 12.7}]

# ----------------------------------------------------------------------------
# Links between array, OTA and capacitors
# ----------------------------------------------------------------------------

# supply rails out to the OTA and the decoupling row
rect metal1 $x_end [expr {$y_vss - 0.6}] 207.0 [expr {$y_vss + 0.6}]
via1 195.0 $y_vdd
vm2 195.0 [dict get $upper vdd] $y_vdd
via2 195.0 [dict get $upper vdd]
via1 206.5 $y_vss
vm2 206.5 $y_vss [dict get $upper vss]
via2 206.5 [dict get $upper vss]

# vbp: OTA tail gate, source gate bar, decoupling top plates
via1 159.2 [expr {$y_source - 3.24}]
vm2 159.2 [dict get $lower vbp] [expr {$y_source - 3.24}]
via2 159.2 [dict get $lower vbp]
rect metal1 -0.46 [expr {$y_source - 3.455}] 0.8 [expr {$y_source - 3.025}]
via1 -0.3 [expr {$y_source - 3.24}]
rect metal2 -4.15 [expr {$y_source - 3.39}] -0.14 [expr {$y_source - 3.09}]
vm2 -4.0 [expr {$y_source - 3.24}] [expr {$y_vdd + 2.2}]
via23 -4.0 [expr {$y_vdd + 2.2}]

# vng: OTA output, sink gate bar, Miller top plates
rect metal3 157.2 -2.6 157.8 [dict get $upper vng]
via3 157.5 -2.2
via2 157.5 [expr {$y_sink + 1.72}]
via1 157.5 [expr {$y_sink + 1.72}]

# vcm: termination centre, OTA input, Miller bottom plates
via1 158.5 [expr {$y_term + 2.4}]
vm2 158.5 [expr {$y_miller - 13.1}] [dict get $lower vcm]
via2 158.5 [dict get $lower vcm]
via2 158.5 [expr {$y_miller - 13.1}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

for {set s 0} {$s < 8} {incr s} {
    foreach kind {gpl gpr} {
        set y [gate_track $kind $s]
        port_label $kind$s metal3 -3.0 [expr {$y - 0.19}] -2.0 [expr {$y + 0.19}]
    }
    foreach kind {gnl gnr} {
        set y [gate_track $kind $s]
        port_label $kind$s metal3 -3.0 [expr {$y - 0.19}] -2.0 [expr {$y + 0.19}]
    }
}
port_label vbp    metal1 1.0 [expr {$y_source - 3.455}] 2.0 [expr {$y_source - 3.025}]
port_label vcmref metal3 191.0 [expr {[dict get $lower vcmref] - 0.19}] 192.0 [expr {[dict get $lower vcmref] + 0.19}]
port_label vcm    metal1 205.0 [expr {$y_term + 2.1}] 206.0 [expr {$y_term + 2.745}]
port_label txp    metal4 205.0 [expr {$y_txp - 0.8}] 206.0 [expr {$y_txp + 0.8}]
port_label txn    metal4 205.0 [expr {$y_txn - 0.8}] 206.0 [expr {$y_txn + 0.8}]
port_label vdd    metal1 -2.0 [expr {$y_vdd - 0.6}] -1.0 [expr {$y_vdd + 0.6}]
port_label vss    metal1 -2.0 [expr {$y_vss - 0.6}] -1.0 [expr {$y_vss + 0.6}]

select top cell
save tx_drvcore
gds write tx_drvcore.gds
quit -noprompt
