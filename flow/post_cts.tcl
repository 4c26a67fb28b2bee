# Clock net of one root buffer
#
# The flow's buffer trees on the clock and on the latches' enable would delay the latches'
# closing and the write data. They come out again, and one buffer drives the clock's
# sinks, so the macro's clock input buffer charges some 7 fF in place of some 20 fF.

set block [ord::get_db_block]
set master_name $::env(SEQ_ROOT_BUFFER)

# the tree's instances, as the tree step names them
proc tree_inst {inst} {
    set name [$inst getName]
    return [expr {[string match clkbuf_* $name] || [string match clkload* $name]
                  || [string match delaybuf_* $name]}]
}

# a cell's signal pins of one direction
proc signal_iterms {inst direction} {
    set found {}
    foreach iterm [$inst getITerms] {
        if {[$iterm getNet] eq "NULL" || [$iterm getSigType] in {POWER GROUND}} {
            continue
        }
        if {($direction eq "output") == [$iterm isOutputSignal]} {
            lappend found $iterm
        }
    }
    return $found
}

# follow a net up through tree buffers to the net that feeds the tree
proc tree_root {net} {
    while 1 {
        set driver NULL
        foreach iterm [$net getITerms] {
            if {[$iterm isOutputSignal]} {
                set driver [$iterm getInst]
            }
        }
        if {$driver eq "NULL" || ![tree_inst $driver]} {
            return $net
        }
        set net [[lindex [signal_iterms $driver input] 0] getNet]
    }
}

# find each tree buffer's root before anything moves
set tree {}
foreach inst [$block getInsts] {
    if {[tree_inst $inst]} {
        set input [lindex [signal_iterms $inst input] 0]
        lappend tree [list $inst [tree_root [$input getNet]]]
    }
}

# move the loads of each tree buffer onto its tree's root net
foreach entry $tree {
    lassign $entry inst root
    foreach iterm [signal_iterms $inst output] {
        set net [$iterm getNet]
        foreach load [$net getITerms] {
            if {[$load getInst] ne $inst && ![tree_inst [$load getInst]]} {
                $load disconnect
                $load connect $root
            }
        }
    }
}

# remove the tree
foreach entry $tree {
    set inst [lindex $entry 0]
    set nets {}
    foreach iterm [signal_iterms $inst output] {
        lappend nets [$iterm getNet]
    }
    puts "post_cts: removed [$inst getName] ([[$inst getMaster] getName]), loads back on [[lindex $entry 1] getName]"
    odb::dbInst_destroy $inst
    foreach net $nets {
        if {[llength [$net getITerms]] == 0 && [llength [$net getBTerms]] == 0} {
            odb::dbNet_destroy $net
        }
    }
}

# a stronger gate for the latches' enable
# The NOR of the clock and the replica drives the eight latch enables and their wire,
# about 30 fF. The timing repair leaves clock nets alone, so at its size 1 the enable
# rose in 0.37 ns at slow, which delays the latches' opening and closing alike.
set enable_master $::env(SEQ_ENABLE_GATE)
set enable_gate NULL
foreach inst [$block getInsts] {
    if {![string match sg13g2_dlh* [[$inst getMaster] getName]]} {
        continue
    }
    set driver NULL
    foreach iterm [[[$inst findITerm GATE] getNet] getITerms] {
        if {[$iterm isOutputSignal]} {
            set driver [$iterm getInst]
        }
    }
    if {$driver eq "NULL" || ($enable_gate ne "NULL" && $driver ne $enable_gate)} {
        error "post_cts: the latches' enables do not come from one gate"
    }
    set enable_gate $driver
}
if {$enable_gate eq "NULL"} {
    error "post_cts: no latch found"
}
set master [[$enable_gate getMaster] getName]
if {$master ne [string map {_2 _1 _4 _1} $enable_master]} {
    error "post_cts: the latches' enable comes from $master, not the clock's NOR"
}
$enable_gate swapMaster [[ord::get_db] findMaster $enable_master]
puts "post_cts: [$enable_gate getName] ($master) now $enable_master"

# a cell next to a pin, inside the core, which spans 25 to 105 um
# Detailed placement moves it onto a free site.
proc place_at_pin {inst pin} {
    set block [ord::get_db_block]
    set box [[$block findBTerm $pin] getBBox]
    set dbu [$block getDbUnitsPerMicron]
    set low [expr {30 * $dbu}]
    set high [expr {100 * $dbu}]
    $inst setLocation [expr {min(max([$box xMin], $low), $high)}] [expr {min(max([$box yMin], $low), $high)}]
    $inst setPlacementStatus PLACED
}

# the NOR next to the replica's pin
# The replica's pin then carries the NOR's input and a short wire, not a wire across the
# core: the replica is a node of the macro whose load delays the sense and write enables.
place_at_pin $enable_gate rwl

# one root buffer between the clock pin and its sinks, placed next to the pin
set clock_net [$block findNet clk]
set master [[ord::get_db] findMaster $master_name]
set root [odb::dbInst_create $block $master clkroot]
set root_net [odb::dbNet_create $block clk_root]
$root_net setSigType CLOCK
foreach load [$clock_net getITerms] {
    $load disconnect
    $load connect $root_net
}
[$root findITerm A] connect $clock_net
[$root findITerm X] connect $root_net
place_at_pin $root clk
foreach load [$root_net getITerms] {
    if {[$load getInst] ne $root} {
        puts "post_cts: clkroot ($master_name) drives [[$load getInst] getName] [[$load getMTerm] getName]"
    }
}

# time and repair the design with the one buffer
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
