# Draws allpass section 1 (kd_allpass1) with its kd_ota units, kd_cmfb amplifiers and MIM arrays
#
# Run from the project root in Magic's batch mode (make layout).  Every size
# and count comes from the LVS netlists named below, so a resized schematic
# needs only `make layout` again.  Writes build/layout/kd_allpass1.gds and the
# .mag view of every cell (the unit, the amplifier and each MIM array are
# checked on their own from these).  A second GDS written in one Magic session
# lacks the poly resistors' RPM layer, so only one is written here.

set netlist(kd_ota) build/lvs/kd_ota.spice
set netlist(kd_cmfb) build/lvs/kd_cmfb.spice
set netlist(kd_allpass1) build/lvs/kd_allpass1.spice
set output build/layout

namespace eval kd {
    # most fingers in one row of a device before it folds into more rows
    variable fold {tail 3 input 3 load 4}
    variable leaf_fold 4
    # widest row of a leaf cell before it splits into more rows, in internal units
    variable leaf_width 40000
    # longest straight poly resistor before it folds into a snake, in um
    variable segment_length 40
    # Supply tracks of the section: 6 um keeps the drop along the section near
    # 25 mV at 2 mA.  The extraction holds no resistance, so no check sees it.
    variable supply_widths {vdd 1200 vss 1200}
    # room next to a differential node's tracks, which keeps its two sides apart
    variable signal_space 240
    variable scratch [file join $output extract]
}

set here [file dirname [info script]]
snap internal
foreach part {kd_lib kd_block kd_netlist kd_ota kd_leaf} {
    source [file join $here $part.tcl]
}

# One MIM array in a block of its own, whose ports are the section's nets: a
# dummy at each end, and the two sides in between as p n n p p n ...
proc kd::mim_block {cell w l p n count bottom} {
    set pattern d
    for {set i 0} {$i < $count} {incr i} {
        lappend pattern {*}[expr {$i % 2 ? {n p} : {p n}}]
    }
    lappend pattern d
    set array [kd::mim_array ${cell}_array $w $l $pattern]
    return [kd::block $cell [list $p $n $bottom] \
        [list [list [list array $array N [list p [list $p up] n [list $n up] bottom [list $bottom up]]]]]]
}

proc kd::section {cell circuit} {
    variable cells
    set devices [dict get $circuit devices]

    # units and amplifiers, each with its ports in order; the arrays are
    # drawn before a port count that disagrees stops the section
    set blocks {}
    set groups [dict create]
    set problems {}
    dict for {name device} $devices {
        lassign $device nets model parameters
        if {[info exists cells(${model}_turned,pins)]} {
            set model ${model}_turned
        }
        if {[info exists cells($model,pins)]} {
            set ports [dict keys $cells($model,pins)]
            if {[llength $ports] != [llength $nets]} {
                lappend problems "$name has [llength $nets] nets, $model has [llength $ports] ports"
            }
            lappend blocks [list $name $model $ports $nets]
        } elseif {[string match *cap_mim_m3_1 $model]} {
            lassign $nets top bottom
            if {![regexp {^(.*)[pn]$} $top -> node]} {
                error "$cell: $name on $top is not one side of a p and n pair"
            }
            set key [list [kd::size $device w] [kd::size $device l] $bottom $node]
            dict lappend groups $key $top
        } else {
            error "$cell: no layout for $name ($model)"
        }
    }

    # one array for each node and capacitor size, its two sides interleaved
    set index 0
    dict for {key tops} $groups {
        lassign $key w l bottom
        set nets {}
        foreach top $tops {
            if {$top ni $nets} {
                lappend nets $top
            }
        }
        if {[llength $nets] != 2} {
            error "$cell: capacitors of $w x $l um on $bottom join [llength $nets] nets, not a pair"
        }
        lassign $nets first second
        if {[llength [lsearch -all -exact $tops $first]] != [llength [lsearch -all -exact $tops $second]]} {
            error "$cell: capacitors of $w x $l um differ in count between $first and $second"
        }
        set count [llength [lsearch -all -exact $tops $first]]
        set mim [kd::mim_block ${cell}_mim$index $w $l $first $second $count $bottom]
        lappend blocks [list mim$index $mim [list $first $second $bottom] [list $first $second $bottom]]
        incr index
    }

    if {$problems ne {}} {
        error [join $problems "; "]
    }

    # two rows facing one channel, the upper one with its pins down and the
    # lower one flipped with its pins up, in the order that keeps each node's
    # tracks shortest.  Blocks next to each other in that order face each other.
    set rows {{} {}}
    set widths {0 0}
    foreach block [kd::section_order $blocks] {
        lassign $block name model ports nets
        lassign [kd::bbox $model] x1 y1 x2 y2
        set r [expr {[lindex $widths 1] < [lindex $widths 0]}]
        set dir [expr {$r ? "up" : "down"}]
        set pins {}
        foreach port $ports net $nets {
            lappend pins $port [list $net $dir]
        }
        lset rows $r [concat [lindex $rows $r] [list [list $name $model [expr {$r ? "MX" : "N"}] $pins]]]
        lset widths $r [expr {[lindex $widths $r] + $x2 - $x1}]
    }
    return [kd::block $cell [dict get $circuit ports] $rows \
        [list ports tracks widths $kd::supply_widths signal_space $kd::signal_space]]
}

# Differential nodes (ap and an, ...) of a block's nets
proc kd::nodes_of {nets} {
    set nodes {}
    foreach net $nets {
        if {[regexp {^(.*)p$} $net -> stem] && "${stem}n" in $nets && $stem ni $nodes} {
            lappend nodes $stem
        }
    }
    return $nodes
}

# Blocks in a line: every order of the nodes is tried, the blocks are sorted
# by the mean place of their nodes, and the order whose nodes span the least
# width wins.  Blocks on no node go last.
proc kd::section_order {blocks} {
    set nodes {}
    foreach block $blocks {
        foreach node [kd::nodes_of [lindex $block 3]] {
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set best {}
    foreach order [kd::permutations $nodes] {
        set keyed {}
        foreach block $blocks {
            set places {}
            foreach node [kd::nodes_of [lindex $block 3]] {
                lappend places [lsearch -exact $order $node]
            }
            set key [expr {$places eq {} ? [llength $order] : [tcl::mathop::+ {*}$places] / double([llength $places])}]
            lappend keyed [list $key $block]
        }
        set line {}
        foreach item [lsort -real -index 0 $keyed] {
            lappend line [lindex $item 1]
        }
        set cost [kd::span_cost $line]
        if {$best eq {} || $cost < [lindex $best 0]} {
            set best [list $cost $line]
        }
    }
    return [lindex $best 1]
}

# Width that the nodes of a line of blocks span, with half of each block
# counted, as the two rows share it
proc kd::span_cost {line} {
    set x 0
    foreach block $line {
        lassign [kd::bbox [lindex $block 1]] x1 y1 x2 y2
        set middle [expr {$x + ($x2 - $x1) / 4.0}]
        foreach node [kd::nodes_of [lindex $block 3]] {
            lappend places($node) $middle
        }
        set x [expr {$x + ($x2 - $x1) / 2.0}]
    }
    set cost 0
    foreach node [array names places] {
        set cost [expr {$cost + [tcl::mathfunc::max {*}$places($node)] - [tcl::mathfunc::min {*}$places($node)]}]
    }
    return $cost
}

proc kd::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        foreach rest [kd::permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend result [concat [list $item] $rest]
        }
    }
    return $result
}

# Magic itself exits 0 after a script error, so the build reports its own,
# after saving the cells drawn so far.
proc kd::save {output} {
    set here [pwd]
    file mkdir $output
    cd $output
    foreach cell [lsearch -all -inline -not -glob [cellname list allcells] (*)] {
        writeall force $cell
    }
    cd $here
    file delete -force $kd::scratch
}

# The units are turned on their side, so that the section's node tracks run
# across their short sides.  kd_cmfb stays upright: turned, it came out of
# Magic's GDS writer with slivers of RPM between its snake resistors (rpm.1a).
if {[catch {
    kd::turn [kd::ota kd_ota $netlist(kd_ota)]
    kd::leaf kd_cmfb $netlist(kd_cmfb) kd_cmfb
    kd::section kd_allpass1 [kd::read_subckt $netlist(kd_allpass1) kd_allpass1]
    file mkdir $output
    load kd_allpass1
    gds write [file join $output kd_allpass1.gds]
    kd::save $output
} message]} {
    puts stderr "layout failed: $message\n$::errorInfo"
    kd::save $output
    exit 1
}
quit -noprompt
