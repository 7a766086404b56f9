package require json

set usage "magic -dnull -noconsole -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/lef_write.tcl CELL GDS DEFINITION LEF"

array set port_class {input input output output inout bidirectional}
array set port_use {signal signal clock clock power power ground ground}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc layout_ports {} {
    set names {}
    set index [port first]
    while {$index >= 0} {
        lappend names [port $index name]
        set index [port $index next]
    }
    return $names
}

proc magic_lef {cell path} {
    file delete -force $path
    lef write $path -toplayer
    if {![file exists $path]} {
        error "magic wrote no LEF for $cell"
    }
    set body [read_file $path]
    file delete $path
    return $body
}

proc write_lef {command cell gds definition lef} {
    global port_class port_use

    # inputs
    foreach path [list $gds $definition] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    if {[catch {json::json2dict [read_file $definition]} data]} {
        error "$definition is not valid JSON: $data"
    }
    if {![dict exists $data ports] || [llength [dict get $data ports]] == 0} {
        error "$definition lists no ports"
    }
    if {[dict exists $data name] && [dict get $data name] ne $cell} {
        error "$definition describes [dict get $data name], not $cell"
    }

    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell

    # size comes from the abutment box (areaid.standardc), because the
    # nwell reaches 0.19 um past both sides of the cell
    if {[catch {property FIXED_BBOX} boundary] || [llength $boundary] != 4} {
        error "$cell has no cell boundary on 81/4 or 235/4"
    }

    # ports of definition.json
    set names {}
    set supplies {}
    foreach entry [dict get $data ports] {
        foreach key {name direction use} {
            if {![dict exists $entry $key]} {
                error "a port of $definition has no $key"
            }
        }
        set name [dict get $entry name]
        set direction [dict get $entry direction]
        set use [dict get $entry use]
        if {![info exists port_class($direction)]} {
            error "port $name has unknown direction $direction"
        }
        if {![info exists port_use($use)]} {
            error "port $name has unknown use $use"
        }
        if {[port $name exists] ne "1"} {
            error "port $name of $definition has no label with a pin shape in $gds"
        }
        lappend names $name
        set class($name) $port_class($direction)
        set usage($name) $port_use($use)
        if {$use in {power ground}} {
            lappend supplies $name
        }
    }
    foreach name [layout_ports] {
        if {[lsearch -exact $names $name] < 0} {
            error "$gds labels pin $name, which $definition does not list"
        }
    }

    # renumber in the order of definition.json, through free numbers first,
    # because magic treats two ports that share a number as one
    set free [expr {[port last] + 1}]
    foreach name $names {
        port $name index $free
        incr free
    }
    set index 1
    foreach name $names {
        port $name index $index
        port $name class $class($name)
        port $name use $usage($name)
        if {[port $name index] != $index || [port $name class] ne $class($name)
                || [port $name use] ne $usage($name)} {
            error "magic did not take the index, class or use of port $name"
        }
        incr index
    }

    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"

    # -toplayer keeps the rails' li1 and mcons out of VPWR and VGND and
    # writes them as obstructions, as in the kit's LEF
    file mkdir [file dirname $lef]
    set temporary [file rootname $lef].magic.lef
    set body [magic_lef $cell $temporary]

    # supply pins on met1 are the rails, which abut along the row
    set rails 0
    foreach name $supplies {
        if {[regexp "\n  PIN $name\n(.*?)\n  END $name\n" $body -> pin]
                && [string match "*LAYER met1 ;*" $pin]} {
            port $name shape abutment
            set rails 1
        }
    }
    if {$rails} {
        set body [magic_lef $cell $temporary]
    }

    set channel [open $lef w]
    puts -nonewline $channel "# written by: $command $cell $gds $definition $lef\n$body"
    close $channel
}

set start [lsearch -glob $argv *lef_write.tcl]
set arguments [lrange $argv [expr {$start + 1}] end]
if {$start < 0 || [llength $arguments] != 4} {
    puts stderr "usage: $usage"
    exit 2
}
lassign $arguments cell gds definition lef
set command "magic -dnull -noconsole -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc [lindex $argv $start]"

if {[catch {write_lef $command $cell $gds $definition $lef} message]} {
    file delete -force $lef
    puts stderr "lef_write: $message"
    exit 1
}
exit 0
