# sram_seq timing at the macro's 100 MHz clock

current_design sram_seq

# clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# row replica
# It opens the latches with the clock (their enable is the NOR of both) and is timed as a
# clock so that the path from its fall to the outputs exists. At ss it rises about 0.8 ns
# after the clock's rise on an access and falls about as long after the clock's fall. It
# only rises after the clock has closed the latches, so no data is checked at its edges.
create_clock -name rwl -period $clk_period -waveform {0.8 5.8} [get_ports rwl]
set_false_path -to [get_clocks rwl]

# pins
# A, WE, D and RST_N settle 1.5 ns before the clock's rise, the setup budget from the pin
# to the settled predecode. They may change again 0.18 ns after the clock's rise at the
# sequencer: the macro's stated hold of 0.3 ns less 0.12 ns for the clock's input buffer,
# which drives the clock gates and the root buffer and so lags another pin's buffer. The
# 0.12 ns is the architecture's whole delay of the clock's buffer at ss, taken as the lag.
# For RST_N the hold is the removal of the access latch's reset.
set pins [get_ports {a0 a1 a2 a3 a4 a5 we d0 d1 d2 d3 rst_n}]
set_input_delay -max [expr {$clk_period - 1.5}] -clock clk $pins
set_input_delay -min 0.18 -clock clk $pins

# latched outputs
# Row, column, access, read and write levels settle while CLK is low. Each must settle
# 0.5 ns before the next rise, the share of ctrl's buffers and the predecode, so a pin
# that changes at its setup time leaves the sequencer 1.0 ns from pin to output.
set latched [get_ports {ra0 ra1 ra2 ra3 ca0 ca1 acc rd wr}]
set_output_delay 0.5 -clock clk $latched

# The replica's fall reopens the latches, and what changed at the pins while they were
# closed moves the outputs then. That path gets the pin's own 1.0 ns, as a path delay that
# includes the 0.5 ns output delay, so the setup budget holds whenever the latches reopen
# before the pins' setup time. When no access raised the replica, the clock's fall opens
# the latches instead, and that path has the whole low phase through the output delay.
set_max_delay 1.5 -from [get_clocks rwl] -to $latched

# write data
# DIN leaves the flip-flops at the clock's rise and must reach the write drivers before
# WEN, which waits for the far-end replica and one long inverter after it, about 1.05 ns
# after the CLK pin at sf_1p08V_m40C, the earliest of the corners at 1.08 V. The clock's
# input buffer (0.12 ns), ctrl's two data inverters and the macro's row din_before_wen
# (0.1 ns) take the rest, so the sequencer keeps the 0.55 ns that the path had before. A
# path delay from the clock, as the data have no output delay to the next edge.
set_max_delay 0.55 -from [get_clocks clk] -to [get_ports {din0 din1 din2 din3}]

# output load
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
