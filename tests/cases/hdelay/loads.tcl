# Loads of the flip-flop case
set_load 0.010 [get_ports q]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
