# Drawing primitives and device cells for the kohdelay layout (Magic, sky130A)

namespace eval kd {
    variable cells
    array set cells {}

    # Every coordinate below is in Magic's internal units (5 nm), so the
    # arithmetic stays exact.
    variable slot_pitch 160
    variable slot_gap 80
    variable m3_width 60
    variable scratch
    variable segment_length
    variable fold
    variable leaf_fold
    variable leaf_width
    variable supply_widths
    variable signal_space
    variable track_width 80
    variable track_pitch 160
}

# paint and vias

proc kd::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# A via of the kit's own size, centered on x y: 1 is m1-m2, 2 is m2-m3, 3 is m3-m4
proc kd::via {level x y} {
    set half [dict get {1 26 2 28 3 32} $level]
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

proc kd::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        kd::via $level $x $y
    }
}

proc kd::label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    magic::label $name c $layer
}

# Bounding box of some layers inside the edit cell, optionally inside an area
proc kd::extent {types {area {}}} {
    if {$area eq {}} {
        select top cell
        set area [box values]
    }
    box values {*}$area
    select clear
    select area $types
    set bbox [select bbox]
    select clear
    return $bbox
}

proc kd::bbox {cell} {
    variable cells
    if {![info exists cells($cell,bbox)]} {
        load $cell -silent
        select top cell
        set cells($cell,bbox) [box values]
        select clear
    }
    return $cells($cell,bbox)
}

# Runs a kit generator into a fresh cell of its own, with its defaults and checks
proc kd::generate {cell device parameters {check 1}} {
    load $cell -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::${device}_defaults] $parameters]
    if {$check} {
        set parameters [sky130::${device}_check $parameters]
    }
    sky130::${device}_draw $parameters
    property library sky130
    property gencell $device
    property parameters $parameters
}

# Slots are the pin columns to the right of a device.  Each pin drops a via
# stack to metal 3 in its own slot, so the level above can run metal 3 up or
# down from any pin without meeting another.
proc kd::slot {first index} {
    variable slot_pitch
    return [expr {$first + $index * $slot_pitch}]
}

# A MOS in its own guard ring: gates strapped on metal 1 below the channel,
# drains on metal 1 above it, sources on metal 2 across it.  body is "source"
# (ring tied to the source bar, for a device in its own well) or "pin" (ring
# on its own pin, for a device on the substrate).  A device of several rows
# stacks one-row cells that share their ring sides, with each pin's slot
# joined on metal 3 from row to row.
proc kd::mos {cell model w l nf body {rows 1}} {
    variable cells
    variable m3_width
    if {[info exists cells($cell,pins)]} {
        return $cell
    }
    if {$rows > 1} {
        if {$nf % $rows} {
            error "$cell: $nf fingers do not fill $rows rows"
        }
        set row [kd::mos ${cell}_row $model [expr {double($w) / $rows}] $l \
            [expr {$nf / $rows}] $body]
        set pitch $cells($row,ring_pitch)
        load $cell -silent
        box values 0 0 0 0
        for {set i 0} {$i < $rows} {incr i} {
            getcell $row child 0 0 parent 0 [expr {$i * $pitch}]
        }
        set top [expr {($rows - 1) * $pitch}]
        foreach {pin place} $cells($row,pins) {
            lassign $place x y
            kd::rect m3 [expr {$x - $m3_width / 2}] $y [expr {$x + $m3_width / 2}] [expr {$y + $top}]
        }
        set cells($cell,pins) $cells($row,pins)
        return $cell
    }

    set wf [expr {double($w) / $nf}]
    set parameters [list w [format %.3f $wf] l $l nf $nf topc 0 botc 1 guard 1 viagl 70]
    set gen ${cell}_device
    kd::generate $gen $model $parameters

    if {[string match *pfet* $model]} {
        set contact pdc
        set tap nsc
    } else {
        set contact ndc
        set tap psc
    }
    lassign [kd::extent $contact] cx1 cy1 cx2 cy2
    lassign [kd::extent pc] gx1 gy1 gx2 gy2
    lassign [kd::extent $tap] rx1 ry1 rx2 ry2
    set pitch [expr {($cx2 - $cx1 - 34) / double($nf)}]
    set column0 [expr {$cx1 + 17}]
    set strip_bottom [expr {$cy1 - 12}]
    set strip_top [expr {$cy2 + 12}]
    set yc [expr {($strip_bottom + $strip_top) / 2}]
    set ring_left [expr {$rx1 + 17}]
    set cells($cell,ring_pitch) [expr {$ry2 - $ry1 - 34}]

    load $cell -silent
    box values 0 0 0 0
    getcell $gen child 0 0 parent 0 0

    set first [expr {$rx2 + $kd::slot_gap + 38}]
    set x_drain [kd::slot $first 0]
    set x_source [kd::slot $first 1]
    set x_gate [kd::slot $first 2]

    # gate bar
    set yg [expr {($gy1 + $gy2) / 2}]
    kd::rect m1 [expr {$gx1 - 12}] [expr {$gy1 - 6}] [expr {$x_gate + 36}] [expr {$gy2 + 6}]
    kd::stack $x_gate $yg 1 3

    # drain columns up into a bar above the channel
    set yd1 [expr {$strip_top + 34}]
    set yd2 [expr {$strip_top + 94}]
    set yd [expr {($yd1 + $yd2) / 2}]
    for {set c 0} {$c <= $nf} {incr c 2} {
        set x [expr {int(round($column0 + $c * $pitch))}]
        kd::rect m1 [expr {$x - 23}] [expr {$strip_top - 20}] [expr {$x + 23}] $yd2
    }
    kd::rect m1 [expr {$column0 - 23}] $yd1 [expr {$x_drain + 36}] $yd2
    kd::stack $x_drain $yd 1 3

    # sources onto a metal 2 bar
    for {set c 1} {$c <= $nf} {incr c 2} {
        kd::via 1 [expr {int(round($column0 + $c * $pitch))}] $yc
    }
    if {$body eq "source"} {
        set left $ring_left
        kd::via 1 $ring_left $yc
    } else {
        set left [expr {int(round($column0 + $pitch))}]
        kd::stack $ring_left $yc 1 3
    }
    kd::rect m2 [expr {$left - 26}] [expr {$yc - 36}] [expr {$x_source + 28}] [expr {$yc + 36}]
    kd::stack $x_source $yc 2 3

    set cells($cell,pins) [list drain [list $x_drain $yd] source [list $x_source $yc] \
        gate [list $x_gate $yg]]
    if {$body eq "pin"} {
        lappend cells($cell,pins) body [list $ring_left $yc]
    }
    return $cell
}

# Poly resistors in parallel, drawn by the kit generator straight in one guard
# ring (or folded, see kd::snake), ends strapped on metal 1 into the pins top
# and bottom, guard ring on the pin body.
proc kd::resistor {cell w l count {segments 1}} {
    variable cells
    variable slot_gap
    if {[info exists cells($cell,pins)]} {
        return $cell
    }
    lassign [kd::resistor_device $w] device check
    if {$segments > 1} {
        return [kd::snake $cell $device $check $w $l $count $segments]
    }
    set gen ${cell}_device
    kd::generate $gen $device [list w $w l $l nx $count guard 1 viagb 100] $check

    lassign [kd::extent psc] rx1 ry1 rx2 ry2
    lassign [kd::extent xpc] ex1 ey1 ex2 ey2
    set middle [expr {($ey1 + $ey2) / 2}]
    lassign [kd::extent m1 [list $ex1 $middle $ex2 $ey2]] tx1 ty1 tx2 ty2
    lassign [kd::extent m1 [list $ex1 $ey1 $ex2 $middle]] bx1 by1 bx2 by2

    load $cell -silent
    box values 0 0 0 0
    getcell $gen child 0 0 parent 0 0

    set first [expr {$rx2 + $slot_gap + 38}]
    set x_top [kd::slot $first 0]
    set x_bottom [kd::slot $first 1]
    set yt [expr {$ty2 - 30}]
    set yb [expr {$by1 + 30}]
    kd::rect m1 $tx1 [expr {$yt - 30}] [expr {$x_top + 36}] [expr {$yt + 30}]
    kd::stack $x_top $yt 1 3
    kd::rect m1 $bx1 [expr {$yb - 30}] [expr {$x_bottom + 36}] [expr {$yb + 30}]
    kd::stack $x_bottom $yb 1 3

    set x_body [expr {$rx1 + 17 + 70}]
    set y_body [expr {$ry1 + 17}]
    kd::stack $x_body $y_body 1 3
    set cells($cell,pins) [list top [list $x_top $yt] bottom [list $x_bottom $yb] \
        body [list $x_body $y_body]]
    return $cell
}

# Segments for a resistor: as many as keep each within segment_length.  Magic
# extracts a snake wider than 1.41 um with several lengths, so those stay straight.
proc kd::segments {w l} {
    variable segment_length
    if {$w > 1.41} {
        return 1
    }
    return [expr {max(1, int(ceil(double($l) / $segment_length)))}]
}

# The kit's generator for a res_high_po width, and whether its own checks
# apply.  A width that the kit has no device for is drawn by the 0.69 um one.
proc kd::resistor_device {w} {
    foreach {width suffix} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {abs($w - $width) < 0.001} {
            return [list sky130_fd_pr__res_high_po_$suffix 1]
        }
    }
    return [list sky130_fd_pr__res_high_po_0p69 0]
}

# Resistors folded into snakes of some segments, each in its own guard ring,
# rings shared side by side.  Magic extracts a snake shorter than its
# segments add up to, by a fixed amount for each width and count of bends, so
# one trial snake is extracted first and the segment length set to match l.
# Both ends are strapped on metal 2, end a (left) into pin top and end b
# (right) into pin bottom.
proc kd::snake {cell device check w l count segments} {
    variable cells
    variable slot_gap
    variable scratch

    set trial [expr {double($l) / $segments}]
    kd::generate kd_snake_trial $device [list w $w l $trial nx $segments snake 1 guard 0] $check
    set here [pwd]
    file mkdir $scratch
    cd $scratch
    extract all
    ext2spice lvs
    ext2spice -o kd_snake_trial.spice
    set file [open kd_snake_trial.spice]
    set text [read $file]
    close $file
    cd $here
    if {![regexp {res_high_po\S*\s.*l=([0-9.]+)} $text -> drawn]} {
        error "$cell: no resistor in the trial snake's extraction"
    }
    set segment [expr {$trial + ($l - $drawn) / $segments}]

    set gen ${cell}_device
    kd::generate $gen $device [list w $w l [format %.3f $segment] nx $segments snake 1 \
        guard 1 viagb 80] $check
    cellname delete kd_snake_trial
    lassign [kd::extent psc] rx1 ry1 rx2 ry2
    set inner [list [expr {$rx1 + 100}] [expr {$ry1 + 100}] [expr {$rx2 - 100}] [expr {$ry2 - 100}]]
    lassign $inner ix1 iy1 ix2 iy2
    set cx [expr {($rx1 + $rx2) / 2}]
    lassign [kd::extent xpc [list $ix1 $iy1 $cx $iy2]] ax1 ay1 ax2 ay2
    lassign [kd::extent xpc [list $cx $iy1 $ix2 $iy2]] bx1 by1 bx2 by2
    set pitch [expr {$rx2 - $rx1 - 34}]

    # ends at one height take two levels of the pad
    set xa [expr {($ax1 + $ax2) / 2}]
    set xb [expr {($bx1 + $bx2) / 2}]
    if {abs($ay1 - $by1) < 20} {
        set ya [expr {$ay1 + 70}]
        set yb [expr {$ya + 140}]
    } else {
        set ya [expr {($ay1 + $ay2) / 2}]
        set yb [expr {($by1 + $by2) / 2}]
    }

    load $cell -silent
    box values 0 0 0 0
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$i * $pitch}]
        getcell $gen child 0 0 parent $x 0
        foreach {px1 py1 px2 py2 y} [list $ax1 $ay1 $ax2 $ay2 $ya $bx1 $by1 $bx2 $by2 $yb] {
            set mx [expr {$x + ($px1 + $px2) / 2}]
            box values [expr {$mx - 17}] [expr {$py1 + 20}] [expr {$mx + 17}] [expr {$py2 - 20}]
            sky130::mcon_draw vert
            kd::via 1 $mx $y
        }
    }
    set last [expr {($count - 1) * $pitch}]
    set first [expr {$last + $rx2 + $slot_gap + 38}]
    set x_top [kd::slot $first 0]
    set x_bottom [kd::slot $first 1]
    kd::rect m2 [expr {$xa - 26}] [expr {$ya - 36}] [expr {$x_top + 28}] [expr {$ya + 36}]
    kd::stack $x_top $ya 2 3
    kd::rect m2 [expr {$xb - 26}] [expr {$yb - 36}] [expr {$x_bottom + 28}] [expr {$yb + 36}]
    kd::stack $x_bottom $yb 2 3

    set x_body $cx
    set y_body [expr {$ry1 + 17}]
    kd::stack $x_body $y_body 1 3
    set cells($cell,pins) [list top [list $x_top $ya] bottom [list $x_bottom $yb] \
        body [list $x_body $y_body]]
    return $cell
}

# A row of MIM capacitors of one size.  pattern gives each one's top plate:
# p, n, or d for a dummy whose top plate is tied to its bottom.  Bottom plates
# join on metal 3 along the row, n plates on a metal 3 bus above it, p plates
# on a metal 4 bus above that.  Pins p, n and bottom all face up.  The n bus
# keeps 1.34 um from the capacitors (capm.11).
proc kd::mim_array {cell w l pattern} {
    variable cells
    if {[info exists cells($cell,pins)]} {
        return $cell
    }
    set unit ${cell}_unit
    kd::mim_unit $unit $w $l
    lassign [kd::bbox $unit] ux1 uy1 ux2 uy2
    lassign [kd::extent mimcap] mx1 my1 mx2 my2
    lassign [kd::extent m4 [list $mx2 $uy1 $ux2 $uy2]] sx1 sy1 sx2 sy2
    set pitch [expr {$ux2 - $ux1 + 240}]
    set stub 200

    load $cell -silent
    box values 0 0 0 0
    set i 0
    set last [expr {[llength $pattern] - 1}]
    foreach plate $pattern {
        set x [expr {$i * $pitch}]
        getcell $unit child 0 0 parent $x 0
        set center [expr {$x + ($mx1 + $mx2) / 2}]
        switch $plate {
            d {
                kd::rect m4 [expr {$x + $mx2 - 100}] [expr {$my2 - 400}] [expr {$x + $sx1 + 10}] [expr {$my2 - 200}]
            }
            n {
                kd::rect m4 [expr {$center - $stub / 2}] [expr {$my2 - 200}] [expr {$center + $stub / 2}] [expr {$uy2 + 440}]
                kd::via 3 $center [expr {$uy2 + 400}]
                lappend x_n $center
            }
            p {
                kd::rect m4 [expr {$center - $stub / 2}] [expr {$my2 - 200}] [expr {$center + $stub / 2}] [expr {$uy2 + 660}]
                lappend x_p $center
            }
            default {
                error "$cell: plate $plate is not p, n or d"
            }
        }
        incr i
    }
    if {[lindex $pattern 0] ne "d" || [lindex $pattern end] ne "d"} {
        error "$cell: the row must start and end with a dummy"
    }

    # bottom plates, the n bus on metal 3 and the p bus on metal 4
    set x_end [expr {$last * $pitch}]
    kd::rect m3 $ux1 $uy1 [expr {$x_end + $ux2}] $uy2
    set y_n [expr {$uy2 + 400}]
    set y_p [expr {$uy2 + 600}]
    set y_bottom [expr {$uy2 + 800}]
    set x_pin_p [expr {[lindex $x_p 0] - 400}]
    set x_pin_n [expr {[lindex $x_n 0] - 400}]
    kd::rect m3 [expr {$x_pin_n - 40}] [expr {$y_n - 60}] [expr {[lindex $x_n end] + 100}] [expr {$y_n + 60}]
    kd::rect m4 [expr {$x_pin_p - 40}] [expr {$y_p - 60}] [expr {[lindex $x_p end] + 100}] [expr {$y_p + 60}]

    # pins: the last dummy's bottom strip goes up past the p bus
    set x_strip [expr {$x_end + ($sx1 + $sx2) / 2}]
    kd::rect m4 [expr {$x_strip - 50}] $sy2 [expr {$x_strip + 50}] [expr {$y_bottom + 40}]
    kd::via 3 $x_strip $y_bottom
    kd::via 3 $x_pin_p $y_p

    set cells($cell,pins) [list p [list $x_pin_p $y_p] n [list $x_pin_n $y_n] \
        bottom [list $x_strip $y_bottom]]
    kd::keep_clear $cell [expr {$mx1 - 280}] [expr {$my1 - 280}] [expr {$x_end + $mx2 + 280}] $my2
    return $cell
}

# The kit's MIM generator stops at 30 um a side, which is its own limit and
# not a design rule, so larger plates are drawn with the limit raised.
proc kd::mim_unit {cell w l} {
    set most [expr {max(30.0, $w, $l)}]
    kd::generate $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l wmax $most lmax $most]
}

# One MIM capacitor with both plates brought up to pins top and bottom
proc kd::mim {cell w l} {
    variable cells
    if {[info exists cells($cell,pins)]} {
        return $cell
    }
    set unit ${cell}_unit
    kd::mim_unit $unit $w $l
    lassign [kd::bbox $unit] ux1 uy1 ux2 uy2
    lassign [kd::extent mimcap] mx1 my1 mx2 my2
    lassign [kd::extent m4 [list $mx2 $uy1 $ux2 $uy2]] sx1 sy1 sx2 sy2

    load $cell -silent
    box values 0 0 0 0
    getcell $unit child 0 0 parent 0 0
    set y [expr {$uy2 + 400}]
    set x_top [expr {($mx1 + $mx2) / 2}]
    set x_bottom [expr {($sx1 + $sx2) / 2}]
    kd::rect m4 [expr {$x_top - 100}] [expr {$my2 - 200}] [expr {$x_top + 100}] [expr {$y + 40}]
    kd::via 3 $x_top $y
    kd::rect m4 [expr {$x_bottom - 50}] $sy2 [expr {$x_bottom + 50}] [expr {$y + 40}]
    kd::via 3 $x_bottom $y
    set cells($cell,pins) [list top [list $x_top $y] bottom [list $x_bottom $y]]
    kd::keep_clear $cell [expr {$mx1 - 280}] [expr {$my1 - 280}] [expr {$mx2 + 280}] $my2
    return $cell
}

# Widens a cell's placement box, so that no other cell's metal 3 comes within
# 1.34 um of its capacitors (capm.11)
proc kd::keep_clear {cell x1 y1 x2 y2} {
    variable cells
    unset -nocomplain cells($cell,bbox)
    lassign [kd::bbox $cell] bx1 by1 bx2 by2
    set cells($cell,bbox) [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
        [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
}
