# Clock net of one root buffer
#
# The flow's clock tree for 16 flip-flops has two buffer levels, 0.30 ns at slow against
# the outputs' 0.55 ns. This takes the tree's buffers and dummy loads out again after
# the tree step and puts one buffer between the clock pin and all its sinks (the
# flip-flops and the inverters of the falling-edge ones). The pin then carries the
# buffer's input and its wire, about 12 fF, and the buffer charges the 55 fF of the
# sinks inside the sequencer. With no buffer at all the macro's clock input buffer drove
# the 61 fF itself, some 7 uA of read current at 100 MHz.

# find the clock net
set block [ord::get_db_block]
set clock_net [$block findNet clk]

# move each tree buffer's loads onto the clock net
foreach inst [$block getInsts] {
    set name [$inst getName]
    if {![string match clkbuf_* $name] && ![string match clkload* $name]} {
        continue
    }
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net eq "NULL" || [$iterm getSigType] in {POWER GROUND}} {
            continue
        }
        if {[$iterm isOutputSignal]} {
            foreach load [$net getITerms] {
                if {[$load getInst] ne $inst} {
                    $load disconnect
                    $load connect $clock_net
                }
            }
            odb::dbNet_destroy $net
        }
    }
    puts "post_cts: removed $name ([[$inst getMaster] getName])"
    odb::dbInst_destroy $inst
}

# one root buffer between the clock pin and its sinks, placed next to the pin
set master [[ord::get_db] findMaster sg13g2_buf_8]
set root [odb::dbInst_create $block $master clkroot]
set root_net [odb::dbNet_create $block clk_root]
$root_net setSigType CLOCK
foreach load [$clock_net getITerms] {
    $load disconnect
    $load connect $root_net
}
[$root findITerm A] connect $clock_net
[$root findITerm X] connect $root_net
# The core spans 25 to 105 um; detailed placement moves it onto a free site.
set box [[$block findBTerm clk] getBBox]
set dbu [$block getDbUnitsPerMicron]
set low [expr {30 * $dbu}]
set high [expr {100 * $dbu}]
$root setLocation [expr {min(max([$box xMin], $low), $high)}] [expr {min(max([$box yMin], $low), $high)}]
$root setPlacementStatus PLACED
puts "post_cts: clkroot ([$master getName]) drives [llength [$root_net getITerms]] pins"

# time and repair the design with the one buffer
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
