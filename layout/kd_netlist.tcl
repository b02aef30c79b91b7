# Device sizes and nets read from a SPICE subcircuit

# Returns a dict: ports, and devices (name -> {nets model parameters}).
# Quoted expressions (junction areas) are dropped; the layout has its own.
proc kd::read_subckt {path subckt} {
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text
    regsub -all {'[^']*'} $text {x} text

    set inside 0
    set ports {}
    set devices [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {[lindex $words 1] eq $subckt} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {!$inside} continue
        if {$keyword eq ".ends"} break
        if {[string index $keyword 0] ne "x"} continue
        set first [lsearch -glob $words *=*]
        if {$first < 0} {
            set first [llength $words]
        }
        set model [lindex $words [expr {$first - 1}]]
        set nets [lrange $words 1 [expr {$first - 2}]]
        set parameters [dict create]
        foreach word [lrange $words $first end] {
            lassign [split $word =] key value
            dict set parameters [string tolower $key] $value
        }
        dict set devices [lindex $words 0] [list $nets $model $parameters]
    }
    if {!$inside} {
        error "no subcircuit $subckt in $path"
    }
    return [dict create ports $ports devices $devices]
}

proc kd::device {subckt name} {
    set devices [dict get $subckt devices]
    if {![dict exists $devices $name]} {
        error "no device $name in the netlist"
    }
    return [dict get $devices $name]
}

proc kd::size {device key} {
    return [dict get [lindex $device 2] $key]
}

# Instances named PREFIX[0], PREFIX[1], ... as one list (or PREFIX alone)
proc kd::bus {subckt prefix} {
    set names {}
    foreach name [dict keys [dict get $subckt devices]] {
        if {$name eq $prefix || [string first "${prefix}\[" $name] == 0} {
            lappend names $name
        }
    }
    if {$names eq {}} {
        error "no devices $prefix\[...\] in the netlist"
    }
    return [lsort -dictionary $names]
}
