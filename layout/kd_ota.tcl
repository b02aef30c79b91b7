# kd_ota: the unit transconductor, drawn from its schematic netlist
#
# Top row: each slice's two tail devices with its degeneration resistors
# between them, then the load resistors.  Bottom row: each slice's input
# pair, then the loads.  Pairs of two or more fingers are split in halves and
# placed A B B A, so each side has the same centroid.  Finger widths follow
# the schematic, since the models are binned on them.

# pin directions: up to the channel above the row, down to the one below
set kd::directions {
    tail {drain down gate up source up}
    input {drain down gate down source up}
    load {drain down gate down source down body down}
    resistor {top down bottom down body down}
}

proc kd::short_model {model} {
    return [string map {sky130_fd_pr__ "" _01v8 "" fet ""} $model]
}

# The device cell for a MOS instance drawn with nf fingers of its own width
proc kd::mos_cell {device nf role body} {
    lassign $device nets model parameters
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set fingers [dict get $parameters nf]
    set width [expr {double($w) / $fingers * $nf}]
    set rows [expr {($nf + [dict get $kd::fold $role] - 1) / [dict get $kd::fold $role]}]
    while {$nf % $rows} {
        incr rows
    }
    set name [string map {. p} "[kd::short_model $model]_w[format %g $width]_l${l}_nf${nf}_${body}_r$rows"]
    return [kd::mos $name $model $width $l $nf $body $rows]
}

proc kd::mos_pins {device role body} {
    lassign [lindex $device 0] drain gate source bulk
    set directions [dict get $kd::directions $role]
    set pins {}
    foreach {pin net} [list drain $drain gate $gate source $source] {
        lappend pins $pin [list $net [dict get $directions $pin]]
    }
    if {$body eq "source"} {
        if {$bulk ne $source} {
            error "[lindex $device 1] with body $bulk on source $source: drawn in its own well, body must be the source"
        }
    } else {
        lappend pins body [list $bulk [dict get $directions body]]
    }
    return $pins
}

proc kd::single {subckt name role body} {
    lappend ::kd::used $name
    set device [kd::device $subckt $name]
    set nf [dict get [lindex $device 2] nf]
    return [list [list $name [kd::mos_cell $device $nf $role $body] N [kd::mos_pins $device $role $body]]]
}

# Two matched devices, A B B A in halves where both have an even finger count
proc kd::pair {subckt name_a name_b role body} {
    lappend ::kd::used $name_a $name_b
    set a [kd::device $subckt $name_a]
    set b [kd::device $subckt $name_b]
    set nf [dict get [lindex $a 2] nf]
    if {$nf != [dict get [lindex $b 2] nf]} {
        error "$name_a and $name_b differ in fingers"
    }
    set pins_a [kd::mos_pins $a $role $body]
    set pins_b [kd::mos_pins $b $role $body]
    if {$nf % 2} {
        set cell [kd::mos_cell $a $nf $role $body]
        return [list [list $name_a $cell N $pins_a] [list $name_b $cell N $pins_b]]
    }
    set cell [kd::mos_cell $a [expr {$nf / 2}] $role $body]
    return [list [list ${name_a}_1 $cell N $pins_a] [list ${name_b}_1 $cell N $pins_b] \
        [list ${name_b}_2 $cell N $pins_b] [list ${name_a}_2 $cell N $pins_a]]
}

# Parallel resistors of one size as one array
proc kd::resistors {subckt prefix} {
    set names [kd::bus $subckt $prefix]
    lappend ::kd::used {*}$names
    set device [kd::device $subckt [lindex $names 0]]
    lassign $device nets model parameters
    foreach name $names {
        if {[lindex [kd::device $subckt $name] 0] ne $nets} {
            error "$name is not in parallel with [lindex $names 0]"
        }
    }
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set count [llength $names]
    set segments [kd::segments $w $l]
    set cell [string map {. p} "res_w${w}_l${l}_x${count}_s$segments"]
    kd::resistor $cell $w $l $count $segments
    set directions [dict get $kd::directions resistor]
    set pins {}
    foreach pin {top bottom body} net $nets {
        lappend pins $pin [list $net [dict get $directions $pin]]
    }
    return [list [list $prefix $cell N $pins]]
}

# Devices of no known role go to the bottom row, each pin up to the tail
# channel when its net is a tail, and down otherwise.
proc kd::others {subckt tails} {
    set row {}
    dict for {name device} [dict get $subckt devices] {
        if {$name in $::kd::used} continue
        lassign $device nets model
        if {![string match *fet* $model]} {
            error "kd_ota: $name ($model) has no place in the floorplan"
        }
        set body [kd::leaf_body $device]
        set pins {}
        foreach pin {drain gate source body} net $nets {
            if {$pin eq "body" && $body eq "source"} continue
            lappend pins $pin [list $net [expr {$net in $tails ? "up" : "down"}]]
        }
        lappend row [list $name [kd::leaf_cell $device [kd::size $device nf]] N $pins]
    }
    return $row
}

proc kd::ota {cell netlist} {
    set subckt [kd::read_subckt $netlist kd_ota]
    set ::kd::used {}
    set slices {}
    foreach name [dict keys [dict get $subckt devices]] {
        if {[regexp {^XMTP(\d+)$} $name -> slice]} {
            lappend slices $slice
        }
    }
    set slices [lsort -integer $slices]

    set tails {}
    set inputs {}
    foreach slice $slices {
        lappend tails {*}[kd::single $subckt XMTP$slice tail source]
        lappend tails {*}[kd::resistors $subckt XRD$slice]
        lappend tails {*}[kd::single $subckt XMTN$slice tail source]
        lappend inputs {*}[kd::pair $subckt XMINP$slice XMINN$slice input source]
    }
    lappend inputs {*}[kd::pair $subckt XMLP XMLN load pin]
    lappend inputs {*}[kd::pair $subckt XMCP XMCN load pin]

    # The load resistors are as tall as the tail row and would set the input
    # row's height alone, so they close the tail row instead.
    lappend tails {*}[kd::resistors $subckt XRLP]
    lappend tails {*}[kd::resistors $subckt XRLN]
    set tail_nets {}
    foreach slice $slices {
        foreach side {P N} {
            lappend tail_nets [lindex [kd::device $subckt XMT$side$slice] 0 0]
        }
    }
    lappend inputs {*}[kd::others $subckt $tail_nets]

    return [kd::block $cell [dict get $subckt ports] [list $tails $inputs] \
        [list ports left signal_space $kd::signal_space]]
}
