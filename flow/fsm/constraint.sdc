current_design hopin_fsm

create_clock -name clk -period 25 [get_ports clk]

# asynchronous inputs
# cal_start and pd have no phase relation to clk and enter two-stage
# synchronisers, and enable resets the reset synchroniser, whose release is
# taken through two stages as well. No path from these ports is timed.
set_false_path -from [get_ports {enable cal_start pd}]

# outputs
# code, half, tone_sel, swap and lim_en set analog switches, and the FSM waits
# at least six cycles after any change before it reads pd. cal_done leaves the
# IP as a level. The outputs only have to reach the pins within one period, so
# they are timed against clk with no output delay, each into 20 fF of wiring as
# at the top level's other pins.
set_output_delay 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
