# ---------------------------------------------------------------------------
# vga_core.tcl : common-centroid layout of the gain core
# ---------------------------------------------------------------------------

# ===========================================================================
# Sizes
# ===========================================================================
# Total W of a device is finger x fingers x units, as in xschem/vga_core.sch.
#               finger  fingers  units  length
set size(M4)  { 5       8        2      0.25 }
set size(M5)  { 5       8        2      0.25 }
set size(M1)  { 5       10       4      0.15 }
set size(M2)  { 5       10       4      0.15 }
set size(M3a) { 10      10       2      0.15 }
set size(M3b) { 10      10       2      0.15 }
set size(M12) { 5       10       2      0.15 }
set size(M13) { 5       10       2      0.15 }

# terminals: gate, even strips, odd strips
set net(M4)   { vcas  cas_p  outn  }
set net(M5)   { vcas  cas_n  outp  }
set net(M1)   { g_p   tail   cas_p }
set net(M2)   { g_n   tail   cas_n }
set net(M3a)  { vtail vss    tail  }
set net(M3b)  { vtail vss    tail  }
set net(M12)  { g_p   vdd    sq    }
set net(M13)  { g_n   vdd    sq    }

# Rows from the bottom. Of two gate nets, the first has its track above the
# row and the second below; channel buses are listed from the bottom.
#               devices    order  gate tracks    channel buses
set row(square)  { M12 M13  abba   {g_p g_n}      {vdd sq} }
set row(tail)    { M3a M3b  split  {vtail}        {vss tail} }
set row(pair)    { M1  M2   abba   {g_p g_n}      {cas_p tail cas_n} }
set row(cascode) { M4  M5   abba   {vcas}         {cas_p cas_n outn outp} }
set rows         { square tail pair cascode }

# metal3 trunks between buses: net, x, width, rows they join
set trunks {
    tail   -5.59  1.2  {tail pair}
    tail    0     1.2  {tail pair}
    tail    5.59  1.2  {tail pair}
    cas_p  -1.4   0.8  {pair cascode}
    cas_n   1.4   0.8  {pair cascode}
}

# ===========================================================================
# Drawing rules
# ===========================================================================
# finger pitch of the generated cell at each gate length
set pitch(0.15) 0.48
set pitch(0.25) 0.54

set unit_gap   0.5
set row_gap    1.0
set track      0.38
set track_gap  0.2
set edge_gap   0.6
set gate_width 0.8
set ring_gap   1.2

proc um {value} {
    return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# via1 on a vertical metal1 strip under a horizontal metal2 bus
proc via1 {x y0 y1} {
    rect m1   [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
}

# via2 where a vertical metal3 trunk crosses a metal2 bus
proc via2 {x width y0 y1} {
    set half [expr {$width / 2.0 - 0.05}]
    rect via2 [expr {$x - $half}] [expr {$y0 + 0.05}] [expr {$x + $half}] [expr {$y1 - 0.05}]
}

proc label_at {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

drc style drc(full)
load vga_core
box values 0 0 0 0

# ===========================================================================
# Rows of devices
# ===========================================================================
# The generator paints every cell at its own origin, so each unit is made
# once and placed as a subcell.
proc device {finger fingers length} {
    global cells
    set key "$finger/$fingers/$length"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
            w $finger l $length nf $fingers guard 0]
    }
    return $cells($key)
}

proc unit_width {fingers length} {
    global pitch
    return [expr {$fingers * $pitch($length) + 0.29}]
}

set y 0.0
set right 0.0
set tap_rows {}
foreach name $rows {
    lassign $row($name) first second order gates buses
    if {$size($first) ne $size($second)} {
        error "$first and $second share a row and must be sized alike"
    }
    lassign $size($first) finger fingers units length
    set tracks [llength $gates]
    set reach [expr {$finger / 2.0 + 0.16 + ($tracks - 1) * ($track + $track_gap) + 0.32}]
    set yc [expr {$y + $reach}]
    set center($name) $yc
    set finger_of($name) $finger
    set length_of($name) $length
    set step $pitch($length)

    # unit order, mirrored about the centre
    set sequence {}
    for {set index 0} {$index < $units} {incr index} {
        if {$order eq "split"} {
            set sequence [linsert $sequence $index $first]
            lappend sequence $second
        } elseif {$index % 2 == 0} {
            lappend sequence $first $second
        } else {
            lappend sequence $second $first
        }
    }
    set width [expr {[llength $sequence] * [unit_width $fingers $length] + ([llength $sequence] - 1) * $unit_gap}]
    set x [expr {-$width / 2.0}]
    set span($name) [list $x [expr {-$x}]]
    set placed($name) {}
    foreach device $sequence {
        set xc [expr {$x + [unit_width $fingers $length] / 2.0}]
        getcell [device $finger $fingers $length] child 0 0 parent [um $xc] [um $yc]
        lappend placed($name) [list $device $xc $fingers]
        set x [expr {$x + [unit_width $fingers $length] + $unit_gap}]
    }

    # dummies at each end, every terminal on vss
    set dummy [expr {$width / 2.0 + $unit_gap + [unit_width 2 $length] / 2.0}]
    set dummies($name) [list [expr {-$dummy}] $dummy]
    foreach xc $dummies($name) {
        getcell [device $finger 2 $length] child 0 0 parent [um $xc] [um $yc]
    }
    set right [expr {max($right, $dummy + [unit_width 2 $length] / 2.0)}]

    # channel buses over the strips
    set count [llength $buses]
    set usable [expr {$finger - 0.6}]
    set height [expr {($usable - ($count - 1) * 0.5) / $count}]
    set bottom [expr {$yc - $usable / 2.0}]
    lassign $span($name) x0 x1
    foreach bus $buses {
        set top [expr {$bottom + $height}]
        set channel($name,$bus) [list $bottom $top]
        rect m2 $x0 $bottom $x1 $top
        set bottom [expr {$top + 0.5}]
    }

    # strips onto their buses
    foreach unit $placed($name) {
        lassign $unit device xc fingers
        lassign $net($device) gate even odd
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set signal [expr {$strip % 2 == 0 ? $even : $odd}]
            set xs [expr {$xc + ($strip - $fingers / 2.0) * $step}]
            if {[info exists channel($name,$signal)]} {
                lassign $channel($name,$signal) y0 y1
                via1 $xs $y0 $y1
            }
        }
    }

    # gate straps above and below each unit
    set near [expr {$finger / 2.0 + 0.16}]
    foreach unit $placed($name) {
        lassign $unit device xc fingers
        set gate [lindex $net($device) 0]
        set own [expr {[lsearch $gates $gate] == 0 ? 1 : -1}]
        lappend jumpers($name,$gate) $xc
        foreach side {1 -1} {
            set parity [expr {$side == 1 ? 1 : 0}]
            set first_finger [expr {$xc + ($parity - ($fingers - 1) / 2.0) * $step}]
            set last [expr {$fingers - 1 - (($fingers - 1 - $parity) % 2)}]
            set last_finger [expr {$xc + ($last - ($fingers - 1) / 2.0) * $step}]
            set s0 [expr {$first_finger - 0.145}]
            set s1 [expr {$last_finger + 0.145}]
            set y0 [expr {$yc + $side * $near}]
            set y1 [expr {$y0 + $side * 0.26}]
            rect m1 $s0 [expr {min($y0, $y1)}] $s1 [expr {max($y0, $y1)}]
            if {$tracks == 1} {
                rect via1 [expr {$s0 + 0.05}] [expr {min($y0, $y1)}] [expr {$s1 - 0.05}] [expr {max($y0, $y1)}]
                set gate_track($name,$side,$gate) [list [expr {min($y0, $y1) - 0.06}] [expr {max($y0, $y1) + 0.06}]]
                continue
            }

            # Two gate nets share a row, so each keeps its track on one side
            # only and a metal3 jumper joins its unit's two straps.
            set ym [expr {($y0 + $y1) / 2.0}]
            set pad [expr {$side == $own ? $y0 + $side * 0.9 : $y0 + $side * 0.32}]
            rect via1 [expr {$xc - 0.13}] [expr {min($y0, $y1)}] [expr {$xc + 0.13}] [expr {max($y0, $y1)}]
            rect m2   [expr {$xc - 0.19}] [expr {min($y0 - $side * 0.06, $pad)}] [expr {$xc + 0.19}] [expr {max($y0 - $side * 0.06, $pad)}]
            rect via2 [expr {$xc - 0.14}] [expr {$ym - 0.14}] [expr {$xc + 0.14}] [expr {$ym + 0.14}]
            if {$side == $own} {
                set t0 [expr {$y0 + $side * 0.52}]
                set gate_track($name,$side,$gate) [list [expr {min($t0, $pad)}] [expr {max($t0, $pad)}]]
            }
        }
        if {$tracks == 2} {
            rect m3 [expr {$xc - 0.2}] [expr {$yc - $near - 0.295}] [expr {$xc + 0.2}] [expr {$yc + $near + 0.295}]
        }
    }

    set y [expr {$yc + $reach + $row_gap}]
    lappend tap_rows [expr {$yc + $reach + $row_gap / 2.0}]
}
set top_edge [expr {$y - $row_gap}]
set tap_rows [lrange $tap_rows 0 end-1]

# ===========================================================================
# Gate trunks at the row ends
# ===========================================================================
set trunk_x [expr {$right + $edge_gap + $gate_width / 2.0}]
set ring_x  [expr {$trunk_x + $gate_width / 2.0 + $ring_gap}]

proc gate_trunk {signal x rows_joined} {
    global gate_track gate_width
    set ys {}
    foreach name $rows_joined {
        foreach side {1 -1} {
            if {![info exists gate_track($name,$side,$signal)]} continue
            lassign $gate_track($name,$side,$signal) t0 t1
            via2 $x $gate_width $t0 $t1
            lappend ys $t0 $t1
        }
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - $gate_width / 2.0}] [lindex $ys 0] [expr {$x + $gate_width / 2.0}] [lindex $ys end]
    label_at $signal m3 $x [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
}

# gate tracks, from each net's trunk to its farthest unit
foreach name $rows {
    lassign $row($name) first second order gates buses
    lassign $dummies($name) left_dummy right_dummy
    lassign $span($name) x0 x1
    if {[llength $gates] == 2} {
        lassign $gates near_net far_net
        set near_x [lsort -real $jumpers($name,$near_net)]
        set far_x  [lsort -real $jumpers($name,$far_net)]
        lassign $gate_track($name,1,$near_net) t0 t1
        rect m2 [expr {-$trunk_x - $gate_width / 2.0}] $t0 [expr {[lindex $near_x end] + 0.19}] $t1
        lassign $gate_track($name,-1,$far_net) t0 t1
        rect m2 [expr {[lindex $far_x 0] - 0.19}] $t0 [expr {$trunk_x + $gate_width / 2.0}] $t1
    } else {
        set inner [expr {$right_dummy + [unit_width 2 $length_of($name)] / 2.0 + $edge_gap + $gate_width / 2.0}]
        set trunk_of($name) [expr {-$inner}]
        foreach side {1 -1} {
            lassign $gate_track($name,$side,$gates) t0 t1
            rect m2 [expr {-$inner - $gate_width / 2.0}] $t0 $x1 $t1
        }
    }
}
gate_trunk g_p   [expr {-$trunk_x}]                 {square pair}
gate_trunk g_n   $trunk_x                           {square pair}
gate_trunk vtail $trunk_of(tail)                    {tail}
gate_trunk vcas  $trunk_of(cascode)                 {cascode}

# ===========================================================================
# Channel trunks between rows
# ===========================================================================
foreach {signal x width joined} $trunks {
    set ys {}
    foreach name $joined {
        lassign $channel($name,$signal) y0 y1
        via2 $x $width $y0 $y1
        lappend ys $y0 $y1
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - $width / 2.0}] [lindex $ys 0] [expr {$x + $width / 2.0}] [lindex $ys end]
}

# ===========================================================================
# Guard ring, dummy ties and the tail row's source bus
# ===========================================================================
set ring_bottom [expr {-$ring_gap}]
set ring_top    [expr {$top_edge + $ring_gap}]
set ring_mid    [expr {($ring_bottom + $ring_top) / 2.0}]
box values 0 [um $ring_mid] 0 [um $ring_mid]
set ring_rules [dict merge $sky130::ruleset {
    plus_diff_type psd  plus_contact_type psc  sub_type psub
    full_metal 1  viagb 96  viagt 96  viagl 100  viagr 100
}]
sky130::guard_ring [expr {2.0 * $ring_x}] [expr {$ring_top - $ring_bottom}] $ring_rules

# The generator's metal1 leaves notches at the corners, so a plain frame is
# painted over it; its top and bottom contact rows stop short of the corners.
foreach yr [list $ring_bottom $ring_top] {
    rect m1 [expr {-$ring_x - 0.115}] [expr {$yr - 0.115}] [expr {$ring_x + 0.115}] [expr {$yr + 0.115}]
}
foreach xr [list [expr {-$ring_x}] $ring_x] {
    rect m1 [expr {$xr - 0.115}] [expr {$ring_bottom - 0.115}] [expr {$xr + 0.115}] [expr {$ring_top + 0.115}]
}

# substrate taps between rows
foreach yt $tap_rows {
    rect psd [expr {-$ring_x}] [expr {$yt - 0.205}] $ring_x [expr {$yt + 0.205}]
    rect li  [expr {-$ring_x + 0.42}] [expr {$yt - 0.085}] [expr {$ring_x - 0.42}] [expr {$yt + 0.085}]
    rect psc [expr {-$ring_x + 0.5}] [expr {$yt - 0.085}] [expr {$ring_x - 0.5}] [expr {$yt + 0.085}]
}

foreach name $rows {
    set yc $center($name)
    set finger $finger_of($name)
    set y0 [expr {$yc - $finger / 2.0 - 0.39}]
    set y1 [expr {$yc + $finger / 2.0 + 0.39}]
    lassign $dummies($name) left_dummy right_dummy
    set dummy_width [unit_width 2 $length_of($name)]
    set inner [expr {$right_dummy - $dummy_width / 2.0 + 0.03}]
    set outer [expr {$right_dummy + $dummy_width / 2.0 + 0.6}]
    foreach sign {-1 1} {
        rect m1 [expr {$sign * $inner}] $y0 [expr {$sign * $outer}] $y1
        rect m1 [expr {$sign * $outer}] [expr {$yc - 0.5}] [expr {$sign * $ring_x}] [expr {$yc + 0.5}]
    }
}

lassign $channel(tail,vss) y0 y1
set reach_x [expr {[lindex $dummies(tail) 1] + [unit_width 2 $length_of(tail)] / 2.0 + 0.6}]
rect m2 [expr {-$reach_x}] $y0 $reach_x $y1
foreach x [list [expr {-$reach_x + 0.2}] [expr {$reach_x - 0.2}]] {
    via1 $x $y0 $y1
}

# ===========================================================================
# Ports
# ===========================================================================
foreach {signal name} {outp cascode outn cascode sq square vdd square} {
    lassign $channel($name,$signal) y0 y1
    label_at $signal m2 0 [expr {($y0 + $y1) / 2.0}]
}
label_at vss   m1 [expr {-$ring_x + 0.6}]       $center(square)

# ===========================================================================
# Output
# ===========================================================================
select top cell
puts "vga_core: [box size]"
file mkdir build/layout
gds write build/layout/vga_core.gds
quit -noprompt
