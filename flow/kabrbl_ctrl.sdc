# kabrbl_ctrl constraints

set clk_period 200
set high_phase 105
set control_budget 10

create_clock -name CLK -period $clk_period -waveform [list 0 $high_phase] [get_ports CLK]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs from a kit buffer, changing at the falling edge
set inputs [list [get_ports MEN] [get_ports WEN] [get_ports {ADDR[*]}] [get_ports {DIN[*]}]]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_input_delay 0 -clock CLK -clock_fall $inputs

# Load every output like the busiest ones: 16 gate inputs and about 24 fF of wire
set_load 0.05 [all_outputs]

# Give the registered outputs the control logic's 10 ns share of the high phase
set registered [list [get_ports WE] [get_ports {D[*]}]]
set_output_delay [expr {$clk_period - $control_budget}] -max -clock CLK $registered
set_output_delay 0 -min -clock CLK $registered

# Give the latched row address and tile select the same share after the falling edge
set latched [list [get_ports {A[*]}] [get_ports {TSEL[*]}]]
set_output_delay [expr {$clk_period - $control_budget}] -max -clock CLK -clock_fall $latched
set_output_delay 0 -min -clock CLK -clock_fall $latched

# WLEN, RWLEN, SCLK and PRE_N are CLK gated by the latched command, so they are clocks
# here and take no output delay.

# Check each enable gate as a clock gate
# The command at B must settle before CLK rises at A and hold until CLK has fallen there,
# or a row enable glitches. OpenSTA takes data checks as zero-cycle checks, so the
# multicycle settings move setup to the next rising edge and hold onto the same falling edge.
# The data registers' gate drives register clocks, so OpenSTA checks it as a clock gate of
# its own, setup to CLK rising and hold to CLK falling, and the multicycle settings would
# move that hold check a whole period.
foreach gate [get_cells -hierarchical *_gate] {
    set name [get_full_name $gate]
    if {$name eq "data_gate"} {
        continue
    }
    set_data_check -rise_from [get_pins $name/A] -to [get_pins $name/B] -setup 0
    set_data_check -fall_from [get_pins $name/A] -to [get_pins $name/B] -hold 0
    set_multicycle_path 1 -setup -to [get_pins $name/B]
    set_multicycle_path -1 -hold -to [get_pins $name/B]
}
