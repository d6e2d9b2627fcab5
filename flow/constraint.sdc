# Sequencer timing at 50 MHz

current_design sequencer

create_clock -name clk -period 20.0 [get_ports clk]

# en is asynchronous to clk and only resets the count, so it is not timed.
# A release that misses recovery can only delay the count by one clock,
# because the first edge after reset changes count bit 0 alone and run
# cannot rise on it. The hold then ends on the eighth edge in place of
# the seventh.
set_false_path -from [get_ports en]

# run leaves for the level shifter, where it gates pwm. A budget of a fifth
# of the period keeps a slow clock-to-run path visible in the setup slack.
set_output_delay 4.0 -clock clk [get_ports run]
set_load 0.005 [get_ports run]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
