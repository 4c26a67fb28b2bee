# Routed sequencer's SDF at the slow and fast Liberty
#
# Reads the flow's routed design from $FLOW_WORK and writes sram_seq_slow.sdf and
# sram_seq_fast.sdf there, for the gate-level glitch bench in Icarus.
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set work $::env(FLOW_WORK)
set results $work/results/ihp-sg13g2/sram_seq/base

# load both corners and the routed design with its parasitics
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# write one SDF a corner
# OpenSTA leaves the typical value out of the header's voltage and temperature, which
# Icarus reports as an SDF error, so the header gets the corner's one value three times.
foreach corner {slow fast} {
    set path $work/sram_seq_$corner.sdf
    write_sdf -corner $corner -divider . -digits 4 -include_typ $path
    set file [open $path]
    set text [read $file]
    close $file
    set text [regsub -all -line {^( *\((VOLTAGE|TEMPERATURE) )([-0-9.]+)::([-0-9.]+)\)} $text {\1\3:\3:\4)}]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}
