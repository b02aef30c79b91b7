# Any small leaf cell of MOS, poly resistors and MIM capacitors, drawn from its
# schematic netlist: PMOS in the upper rows, everything else below, each pair
# of rows facing one channel.  Two MOS of one size on one source (a
# differential pair, a mirror, a pair of tails) are placed A B B A.  Parallel
# resistors of one size become one array.

proc kd::leaf {cell netlist subckt} {
    set circuit [kd::read_subckt $netlist $subckt]
    set devices [dict get $circuit devices]

    # sort the devices
    set pmos {}
    set nmos {}
    set resistors [dict create]
    set capacitors {}
    dict for {name device} $devices {
        lassign $device nets model
        switch -glob $model {
            *pfet* {lappend pmos $name}
            *nfet* {lappend nmos $name}
            *res_high_po* {
                lassign $nets a b body
                set size [list [kd::size $device w] [kd::size $device l]]
                dict lappend resistors [list [lsort [list $a $b]] $body $size] $name
            }
            *cap_mim_m3_1* {lappend capacitors $name}
            default {error "$subckt: no layout for $name ($model)"}
        }
    }

    # groups of instances that stay together: matched pairs, single devices,
    # resistor arrays and capacitors
    set top [kd::leaf_mos $devices $pmos]
    set bottom [kd::leaf_mos $devices $nmos]
    dict for {key names} $resistors {
        lassign [kd::device $circuit [lindex $names 0]] nets model
        lassign [lindex $key 2] w l
        set segments [kd::segments $w $l]
        set array [string map {. p} "res_w${w}_l${l}_x[llength $names]_s$segments"]
        kd::resistor $array $w $l [llength $names] $segments
        set pins {}
        foreach pin {top bottom body} net $nets {
            lappend pins $pin $net
        }
        lappend bottom [list [list [lindex $names 0] $array N $pins]]
    }
    foreach name $capacitors {
        set device [kd::device $circuit $name]
        lassign [lindex $device 0] plate_top plate_bottom
        set w [kd::size $device w]
        set l [kd::size $device l]
        set capacitor [string map {. p} "mim_w${w}_l${l}"]
        kd::mim $capacitor $w $l
        lappend bottom [list [list $name $capacitor N [list top $plate_top bottom $plate_bottom]]]
    }

    # rows from the top, PMOS first, facing their channels in pairs
    set rows {}
    foreach groups [list $top $bottom] {
        lappend rows {*}[kd::leaf_rows $groups]
    }
    set r 0
    set placed {}
    foreach row $rows {
        set dir [expr {$r % 2 ? "up" : "down"}]
        set instances {}
        foreach instance $row {
            lassign $instance name model orientation pin_nets
            set pins {}
            dict for {pin net} $pin_nets {
                lappend pins $pin [list $net $dir]
            }
            lappend instances [list $name $model $orientation $pins]
        }
        lappend placed $instances
        incr r
    }
    return [kd::block $cell [dict get $circuit ports] $placed \
        [list signal_space $kd::signal_space]]
}

# Groups split into rows of at most leaf_width each, and of nearly equal width
proc kd::leaf_rows {groups} {
    set total 0
    foreach group $groups {
        set width($group) 0
        foreach instance $group {
            lassign [kd::bbox [lindex $instance 1]] x1 y1 x2 y2
            set width($group) [expr {$width($group) + $x2 - $x1}]
        }
        incr total $width($group)
    }
    set count [expr {max(1, int(ceil(double($total) / $kd::leaf_width)))}]
    set share [expr {double($total) / $count}]
    set rows {}
    set row {}
    set used 0
    foreach group $groups {
        if {$row ne {} && $used + $width($group) / 2 > $share && [llength $rows] < $count - 1} {
            lappend rows $row
            set row {}
            set used 0
        }
        lappend row {*}$group
        set used [expr {$used + $width($group)}]
    }
    lappend rows $row
    return $rows
}

# Groups of MOS instances, matched pairs first
proc kd::leaf_mos {devices names} {
    set groups {}
    set left $names
    while {[llength $left]} {
        set name [lindex $left 0]
        set left [lrange $left 1 end]
        lassign [dict get $devices $name] nets model parameters
        set source [lindex $nets 2]
        set mate ""
        foreach other $left {
            lassign [dict get $devices $other] other_nets other_model other_parameters
            if {$other_model eq $model && [lindex $other_nets 2] eq $source
                && [lindex $other_nets 3] eq [lindex $nets 3]
                && [kd::same_size $parameters $other_parameters]} {
                set mate $other
                break
            }
        }
        if {$mate ne ""} {
            set left [lsearch -all -inline -not -exact $left $mate]
            lappend groups [kd::leaf_pair $devices $name $mate]
        } else {
            lappend groups [kd::leaf_single $devices $name]
        }
    }
    return $groups
}

proc kd::same_size {a b} {
    foreach key {w l nf} {
        if {[dict get $a $key] != [dict get $b $key]} {
            return 0
        }
    }
    return 1
}

proc kd::leaf_body {device} {
    lassign $device nets model
    if {[string match *pfet* $model] && [lindex $nets 3] eq [lindex $nets 2]} {
        return source
    }
    return pin
}

proc kd::leaf_pins {device body} {
    lassign [lindex $device 0] drain gate source bulk
    set pins [list drain $drain gate $gate source $source]
    if {$body eq "pin"} {
        lappend pins body $bulk
    }
    return $pins
}

proc kd::leaf_cell {device nf} {
    lassign $device nets model parameters
    set body [kd::leaf_body $device]
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set width [expr {double($w) / [dict get $parameters nf] * $nf}]
    set rows [expr {($nf + $kd::leaf_fold - 1) / $kd::leaf_fold}]
    while {$nf % $rows} {
        incr rows
    }
    set name [string map {. p} "[kd::short_model $model]_w[format %g $width]_l${l}_nf${nf}_${body}_r$rows"]
    return [kd::mos $name $model $width $l $nf $body $rows]
}

proc kd::leaf_single {devices name} {
    set device [dict get $devices $name]
    set cell [kd::leaf_cell $device [dict get [lindex $device 2] nf]]
    return [list [list $name $cell N [kd::leaf_pins $device [kd::leaf_body $device]]]]
}

proc kd::leaf_pair {devices name_a name_b} {
    set a [dict get $devices $name_a]
    set b [dict get $devices $name_b]
    set body [kd::leaf_body $a]
    set pins_a [kd::leaf_pins $a $body]
    set pins_b [kd::leaf_pins $b $body]
    set nf [dict get [lindex $a 2] nf]
    if {$nf % 2} {
        set cell [kd::leaf_cell $a $nf]
        return [list [list $name_a $cell N $pins_a] [list $name_b $cell N $pins_b]]
    }
    set cell [kd::leaf_cell $a [expr {$nf / 2}]]
    return [list [list ${name_a}_1 $cell N $pins_a] [list ${name_b}_1 $cell N $pins_b] \
        [list ${name_b}_2 $cell N $pins_b] [list ${name_a}_2 $cell N $pins_a]]
}
