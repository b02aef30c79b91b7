# Rows of cells with wiring channels between them
#
# A block is a stack of rows with a channel of metal 2 tracks above, between
# and below them.  Every pin runs on metal 3 in its own slot, up or down into
# the next channel, where it meets its net's track.  A pin from below turns to
# metal 1 at the channel's bottom edge, so it never meets a pin from above
# that comes down the same column on metal 3.  A net that spans two channels
# gets a metal 3 trunk at the left edge, and so does every port that is not
# labelled on its own track.  A port's trunk runs down to the block's bottom
# edge, where the level above takes it.

# rows: from the top, each a list of {instance cell orientation {pin {net up|down} ...}}
# with orientation N, or MX for a cell flipped upside down.  options:
#   ports   bottom (trunks down to the bottom edge), left (trunks turned out to
#           the left edge on metal 2, for a cell that the level above turns on
#           its side) or tracks (labelled on their own tracks, for a top cell)
#   widths  track width of some nets, such as the supplies
#   space   room between neighbouring tracks
#   signal_space  room next to either side of a differential node
proc kd::block {name ports rows {options {}}} {
    variable cells
    variable slot_pitch
    variable m3_width
    variable track_width
    variable track_pitch

    set options [dict merge [list ports bottom widths {} space [expr {$track_pitch - $track_width}]] $options]
    set port_mode [dict get $options ports]
    set widths [dict get $options widths]
    set space [dict get $options space]
    set signal_space [expr {[dict exists $options signal_space] ? [dict get $options signal_space] : $space}]

    set gap 100
    set margin 100
    set entry 160
    set row_count [llength $rows]

    # channels of each net
    for {set c 0} {$c <= $row_count} {incr c} {
        set nets($c) {}
    }
    set r 0
    foreach row $rows {
        foreach instance $row {
            dict for {pin target} [lindex $instance 3] {
                lassign $target net dir
                set c [expr {$dir eq "up" ? $r : $r + 1}]
                if {$net ni $nets($c)} {
                    lappend nets($c) $net
                }
                lappend channels_of($net) $c
            }
        }
        incr r
    }
    set trunks [expr {$port_mode eq "tracks" ? {} : $ports}]
    foreach net [lsort [array names channels_of]] {
        if {[llength [lsort -unique $channels_of($net)]] > 1 && $net ni $trunks} {
            lappend trunks $net
        }
    }
    foreach net $ports {
        if {![info exists channels_of($net)]} {
            error "block $name: port $net has no pin"
        }
    }
    set i 0
    foreach net $trunks {
        set trunk_x($net) [expr {$margin + $i * $slot_pitch}]
        incr i
    }
    set x0 [expr {$margin + [llength $trunks] * $slot_pitch + $gap}]

    # places along each row, and row heights
    set r 0
    set right $x0
    foreach row $rows {
        set x $x0
        set height 0
        foreach instance $row {
            lassign $instance id cell orientation
            lassign [kd::bbox $cell] bx1 by1 bx2 by2
            set place($id) [expr {$x - $bx1}]
            set x [expr {$x + $bx2 - $bx1 + $gap}]
            set height [expr {max($height, $by2 - $by1)}]
        }
        set row_height($r) $height
        set right [expr {max($right, $x)}]
        incr r
    }

    # pin columns, to order each channel's tracks
    set r 0
    foreach row $rows {
        foreach instance $row {
            lassign $instance id cell orientation pin_nets
            dict for {pin target} $pin_nets {
                lassign $target net dir
                lassign [dict get $cells($cell,pins) $pin] px py
                set c [expr {$dir eq "up" ? $r : $r + 1}]
                lappend access($c) [list $net [expr {$place($id) + $px}] \
                    [expr {$dir eq "up" ? "below" : "above"}]]
            }
        }
        incr r
    }
    for {set c 0} {$c <= $row_count} {incr c} {
        set order($c) [kd::track_order $nets($c) \
            [expr {[info exists access($c)] ? $access($c) : {}}]]
    }

    # heights, from the top down
    set y 0
    for {set c 0} {$c <= $row_count} {incr c} {
        set cursor [expr {$y - $margin}]
        set above 0
        foreach net $order($c) {
            set room $space
            foreach other $order($c) {
                if {[kd::partners $net $other]} {
                    set room $signal_space
                }
            }
            set cursor [expr {$cursor - ($above == 0 ? $room / 2 : max($above, $room))}]
            set width [kd::track_width $widths $net]
            set track($c,$net) [expr {$cursor - $width / 2}]
            set cursor [expr {$cursor - $width}]
            set above $room
        }
        set y [expr {$cursor - $above / 2 - $margin - $entry}]
        set entry_y($c) [expr {$y + $entry / 2 + 20}]
        if {$c < $row_count} {
            set row_bottom($c) [expr {$y - $row_height($c)}]
            set y $row_bottom($c)
        }
    }
    set bottom $y

    load $name -silent
    box values 0 0 0 0

    # cells, and each pin down or up to its track
    set r 0
    foreach row $rows {
        foreach instance $row {
            lassign $instance id cell orientation pin_nets
            lassign [kd::bbox $cell] bx1 by1 bx2 by2
            set x $place($id)
            if {$orientation eq "MX"} {
                set y [expr {$row_bottom($r) + $row_height($r) + $by1}]
                set flip -1
                getcell $cell v child 0 0 parent $x $y
            } else {
                set y [expr {$row_bottom($r) - $by1}]
                set flip 1
                getcell $cell child 0 0 parent $x $y
            }
            dict for {pin target} $pin_nets {
                lassign $target net dir
                lassign [dict get $cells($cell,pins) $pin] px py
                set px [expr {$x + $px}]
                set py [expr {$y + $flip * $py}]
                set c [expr {$dir eq "up" ? $r : $r + 1}]
                kd::drop $px $py $track($c,$net) $entry_y($c) $dir
                lappend span($c,$net) $px
            }
        }
        incr r
    }

    # trunks
    foreach net $trunks {
        set x $trunk_x($net)
        set ys {}
        for {set c 0} {$c <= $row_count} {incr c} {
            if {[info exists track($c,$net)]} {
                lappend ys $track($c,$net)
                lappend span($c,$net) $x
                kd::via 2 $x $track($c,$net)
            }
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {$net in $ports} {
            set y1 $bottom
        }
        kd::rect m3 [expr {$x - $m3_width / 2}] $y1 [expr {$x + $m3_width / 2}] $y2
    }

    # tracks
    foreach key [array names span] {
        lassign [split $key ,] c net
        set x1 [expr {[tcl::mathfunc::min {*}$span($key)] - 50}]
        set x2 [expr {[tcl::mathfunc::max {*}$span($key)] + 50}]
        set ty $track($c,$net)
        set half [expr {[kd::track_width $widths $net] / 2}]
        kd::rect m2 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
        set track_left($c,$net) $x1
    }

    set cells($name,pins) {}
    switch $port_mode {
        bottom {
            foreach net $ports {
                set x $trunk_x($net)
                kd::label $net m3 [expr {$x - $m3_width / 2}] $bottom [expr {$x + $m3_width / 2}] \
                    [expr {$bottom + $m3_width}]
                lappend cells($name,pins) $net [list $x $bottom]
            }
        }
        left {
            # Each trunk turns left on metal 2 and ends on a metal 3 pad left of
            # all trunks.  The turns go inside the bottom row, where the margin
            # holds no track, and those that do not fit there go below the block.
            set r [expr {$row_count - 1}]
            set x_pad [expr {$margin - $slot_pitch}]
            set y [expr {$row_bottom($r) + $slot_pitch}]
            set row_top [expr {$row_bottom($r) + $row_height($r)}]
            set edge $bottom
            foreach net $ports {
                if {$y > $bottom && $y + $slot_pitch / 2 > $row_top} {
                    set y [expr {$bottom - $slot_pitch / 2}]
                }
                set x $trunk_x($net)
                kd::rect m3 [expr {$x - $m3_width / 2}] [expr {min($y - 28, $bottom)}] \
                    [expr {$x + $m3_width / 2}] [expr {max($y + 28, $bottom)}]
                kd::rect m2 [expr {$x_pad - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
                kd::via 2 $x $y
                kd::via 2 $x_pad $y
                kd::rect m3 [expr {$x_pad - 140}] [expr {$y - $m3_width / 2}] [expr {$x_pad + 30}] \
                    [expr {$y + $m3_width / 2}]
                kd::label $net m3 [expr {$x_pad - 28}] [expr {$y - 28}] [expr {$x_pad + 28}] [expr {$y + 28}]
                lappend cells($name,pins) $net [list $x_pad $y]
                set edge [expr {min($edge, $y - $slot_pitch / 2)}]
                set y [expr {$y > $bottom ? $y + $slot_pitch : $y - $slot_pitch}]
            }
            set bottom $edge
        }
        tracks {
            foreach net $ports {
                set c [lindex [lsort -integer $channels_of($net)] 0]
                set x [expr {$track_left($c,$net) + 100}]
                set half [expr {[kd::track_width $widths $net] / 2}]
                kd::label $net m2 [expr {$x - 50}] [expr {$track($c,$net) - $half}] [expr {$x + 50}] \
                    [expr {$track($c,$net) + $half}]
                lappend cells($name,pins) $net [list $x $track($c,$net)]
            }
        }
        default {
            error "block $name: ports $port_mode is not bottom, left or tracks"
        }
    }
    # The placement box takes in the cells' own, which may keep clear more
    # than they paint.
    unset -nocomplain cells($name,bbox)
    lassign [kd::bbox $name] bx1 by1 bx2 by2
    set cells($name,bbox) [list [expr {min($bx1, 0)}] [expr {min($by1, $bottom)}] \
        [expr {max($bx2, $right)}] [expr {max($by2, 0)}]]
    return $name
}

proc kd::track_width {widths net} {
    variable track_width
    if {[dict exists $widths $net]} {
        return [dict get $widths $net]
    }
    return $track_width
}

# A pin on metal 3 at x y to its track: straight down from above, or from
# below up to the channel's entry level and on up on metal 1.
proc kd::drop {x y track entry dir} {
    variable m3_width
    if {$dir eq "down"} {
        kd::rect m3 [expr {$x - $m3_width / 2}] $y [expr {$x + $m3_width / 2}] $track
        kd::via 2 $x $track
    } else {
        kd::rect m3 [expr {$x - $m3_width / 2}] $y [expr {$x + $m3_width / 2}] $entry
        kd::via 2 $x $entry
        kd::via 1 $x $entry
        kd::rect m1 [expr {$x - 23}] $entry [expr {$x + 23}] $track
        kd::via 1 $x $track
    }
}

# Tracks of one channel, top to bottom: nets reached mostly from above first.
# The two sides of a differential node are kept off neighbouring tracks where
# another net can go between them, since their coupling counts twice.
proc kd::track_order {nets accesses} {
    set score {}
    foreach net $nets {
        dict set score $net 0
    }
    foreach access $accesses {
        lassign $access net x from
        dict incr score $net [expr {$from eq "above" ? 1 : -1}]
    }
    set order [lsort -command [list kd::by_score $score] $nets]
    set count [llength $order]
    for {set i 0} {$i < $count - 1} {incr i} {
        if {![kd::partners [lindex $order $i] [lindex $order [expr {$i + 1}]]]} continue
        for {set j [expr {$i + 2}]} {$j < $count} {incr j} {
            set other [lindex $order $j]
            if {![kd::partners [lindex $order $i] $other]} {
                set order [linsert [lreplace $order $j $j] [expr {$i + 1}] $other]
                break
            }
        }
    }
    return $order
}

proc kd::partners {a b} {
    return [expr {[regexp {^(.*)([pn])$} $a -> stem_a side_a] && [regexp {^(.*)([pn])$} $b -> stem_b side_b]
        && $stem_a eq $stem_b && $side_a ne $side_b}]
}

proc kd::by_score {score a b} {
    set difference [expr {[dict get $score $b] - [dict get $score $a]}]
    if {$difference != 0} {
        return $difference
    }
    return [string compare $a $b]
}

# A block turned a quarter left in a cell of its own, so that the pins of a
# block drawn with ports left face down
proc kd::turn {cell} {
    variable cells
    set turned ${cell}_turned
    lassign [kd::bbox $cell] x1 y1 x2 y2
    load $turned -silent
    box values 0 0 0 0
    getcell $cell 270 child 0 0 parent 0 0
    set cells($turned,bbox) [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]
    set cells($turned,pins) {}
    foreach {pin place} $cells($cell,pins) {
        lassign $place x y
        lappend cells($turned,pins) $pin [list [expr {-$y}] $x]
    }
    return $turned
}

