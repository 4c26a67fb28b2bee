# Slacks, output delays and pin holds of the routed sequencer
#
# Reads the flow's routed design and its extracted parasitics at the slow, typical and
# fast Liberty. Writes the worst setup and hold slack of each corner with the 5 % derate
# (slacks.rpt), the hold that each pin needs at the sequencer with the derate
# (holds.rpt), and the latest output delays of each corner without it (outputs.rpt).

# read the three Liberty corners
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set work $::env(FLOW_WORK)
set results $work/results/ihp-sg13g2/sram_seq/base
define_corners slow typ fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# load the routed design
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set corners {slow typ fast}
set latched [get_ports {ra0 ra1 ra2 ra3 ca0 ca1 acc rd wr}]
set data [get_ports {din0 din1 din2 din3}]
set pin_groups {a {a0 a1 a2 a3 a4 a5} we {we} d {d0 d1 d2 d3} rst_n {rst_n}}
set pins [get_ports {a0 a1 a2 a3 a4 a5 we d0 d1 d2 d3 rst_n}]

# worst setup slack of a corner
# A pin that changes while the latches are open borrows time at the latch, whose data check
# then shows a slack of 0 and whose path goes on to the outputs, which are checked. So a
# latch's data check counts only when it fails.
set latch_data {}
foreach pin [all_registers -level_sensitive -data_pins] {
    lappend latch_data [get_full_name $pin]
}

proc worst_setup {corner} {
    set worst ""
    foreach path [find_timing_paths -path_delay max -corner $corner -group_path_count 1000 \
                      -endpoint_path_count 1] {
        set slack [get_property $path slack]
        set endpoint [get_full_name [get_property $path endpoint]]
        if {$endpoint in $::latch_data && $slack >= 0} {
            continue
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "delays: no setup check at $corner"
    }
    return $worst
}

# write the slacks of each corner
# The SDC carries the 5 % derate, so the slacks include it.
set report [open $work/slacks.rpt w]
foreach corner $corners {
    set setup [worst_setup $corner]
    set hold [sta::worst_slack -min -corner $corner]
    puts $report [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
    puts "delays: slacks at $corner"
}
close $report

# write the hold each pin needs at the sequencer, with the derate
# With the pins' earliest change at the clock's rise itself, the worst hold or removal
# slack from a pin is less the hold it needs: the latch closes after the root buffer and
# the enable's NOR, later than its data arrive from the pin.
set_input_delay -min 0.0 -clock clk $pins
set checked [concat [all_registers -data_pins] [all_registers -async_pins]]
set report [open $work/holds.rpt w]
foreach corner $corners {
    set line "corner $corner"
    foreach {group names} $pin_groups {
        set slack ""
        foreach name $names {
            foreach path [find_timing_paths -from [get_ports $name] -to $checked -path_delay min \
                              -corner $corner -group_path_count 100 -endpoint_path_count 1] {
                set value [get_property $path slack]
                if {$slack eq "" || $value < $slack} {
                    set slack $value
                }
            }
        }
        if {$slack eq ""} {
            error "delays: no hold check from the $group pins at $corner"
        }
        append line [format " %s_ns %.4f" $group [expr {-$slack}]]
    }
    puts $report $line
    puts "delays: pin holds at $corner"
}
close $report

# write the latest output delays of each corner, without the derate
# open_ns: from the latch opening, the clock's or the replica's fall, to a latched output,
# with the pins settled before it, so that no path runs through an open latch. The
# replica is retimed to fall with the clock, so both openings are at half the period.
# din_ns: from the clock's rise to the write data.
set_timing_derate -early 1.0
set_timing_derate -late 1.0
set_input_delay -max 0.0 -clock clk $pins
set period [get_property [get_clocks clk] period]
set half [expr {$period / 2.0}]
create_clock -name rwl -period $period -waveform [list 0.0 $half] [get_ports rwl]
set_propagated_clock [all_clocks]

# latest arrival over some paths, less their launching edge, failing if there is none
proc latest {what paths edge} {
    if {[llength $paths] == 0} {
        error "delays: no path for $what"
    }
    set worst 0.0
    foreach path $paths {
        set arrival [get_property [lindex [get_property $path points] end] arrival]
        set worst [expr {max($worst, $arrival - $edge)}]
    }
    return $worst
}

set delays [dict create]
foreach corner $corners {
    # Each search frees the paths of the one before, so each is read at once.
    set open 0.0
    foreach clock {clk rwl} {
        set opening [find_timing_paths -from [get_clocks $clock] -to $latched -path_delay max \
                         -corner $corner -group_path_count 100 -endpoint_path_count 1]
        set open [expr {max($open, [latest "the latches' opening by $clock at $corner" $opening $half])}]
    }
    dict set delays $corner open $open
    set writes [find_timing_paths -from [get_clocks clk] -to $data -path_delay max -corner $corner \
                    -group_path_count 100 -endpoint_path_count 1]
    dict set delays $corner din [latest "the write data at $corner" $writes 0.0]
}

# pin_ns: from a pin to a latched output through the open latch
# With the clock and the replica held low the latches are open, and a pin's path through
# them is combinational. The pins change at the clock's rise, time 0.
set_case_analysis 0 [get_ports clk]
set_case_analysis 0 [get_ports rwl]
foreach corner $corners {
    set through [find_timing_paths -from $pins -to $latched -path_delay max -corner $corner \
                     -unconstrained -group_path_count 100 -endpoint_path_count 1]
    dict set delays $corner pin [latest "a pin through the open latches at $corner" $through 0.0]
}

set report [open $work/outputs.rpt w]
foreach corner $corners {
    puts $report [format "corner %s pin_ns %.4f open_ns %.4f din_ns %.4f" $corner \
        [dict get $delays $corner pin] [dict get $delays $corner open] [dict get $delays $corner din]]
    puts "delays: output delays at $corner"
}
close $report
