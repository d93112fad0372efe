# writes the fsm_route_one_iteration cases: the router stopped after one
# iteration on a global route of the FSM, which leaves violations to count
# (openroad -no_init -threads 1 -exit, run in the project's root after make fsm_flow;
# the .log case is the part of its log from the start of detail routing)
read_db build/fsm_flow/results/sky130hd/hopin_fsm/base/5_1_grt.odb
detailed_route -output_drc tests/cases/fsm_route_one_iteration.rpt -droute_end_iter 1 -verbose 1
check_antennas
