# davtrng_logic timing

current_design davtrng_logic

set fclk_period 8.0
set io_fraction 0.2

create_clock -name fclk -period $fclk_period [get_ports fclk]
set_clock_uncertainty 0.2 [get_clocks fclk]

# Derate every cell and net by 5 % both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Outputs against fclk, which leaves the macro beside them
set_output_delay [expr {$fclk_period * $io_fraction}] -clock fclk [all_outputs]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

# enable clears the reset synchroniser asynchronously, and sclk, bypass and
# each bit of xor_mode enter two-flop synchronisers, so none has a timed path
# into the logic. bypass_trim is a static word from another clock domain,
# copied to trim while bypass is high.
set_input_delay 0 -clock fclk [get_ports {enable sclk raw bypass bypass_trim[*] xor_mode[*]}]
set_false_path -from [get_ports {enable sclk bypass bypass_trim[*] xor_mode[*]}]

# raw is loaded on the cycle that the synchronised sclk edge is found, two
# fclk cycles after it settled at the sampler
set_multicycle_path -setup 2 -from [get_ports raw]
set_multicycle_path -hold 1 -from [get_ports raw]
