# Loads and drives of the handshake control's pins

# Each output carries its wire (estimated) and the gates that it reaches,
# about 1.54 fF per um of gate width at L = 0.13 um, as the kit's inv_1 shows.
# spice/onelac_clockless.spice carries the same wire estimates as capacitors.
set wire_select 0.010
set wire_local 0.003

# tree select inverter, 1.5 um of gate, across the tree
set_load [expr {$wire_select + 0.0023}] [get_ports {sel_hi* sel_lo*}]

# latch enable gates, 2.7 um
set_load [expr {$wire_local + 0.0042}] [get_ports {en_up en_dn}]

# the delays' start inverter, 0.9 um
set_load [expr {$wire_local + 0.0014}] [get_ports {start wake_start}]

# mutex request pair, 4.84 um
set_load [expr {$wire_local + 0.0075}] [get_ports {step watch offer release_req}]

# power-down level shifter
set_load [expr {$wire_local + 0.0030}] [get_ports pd_ana]

# host inputs, as the testbench rig estimates them; ev_req also drives the host's two cells
set_load 0.010 [get_ports {ev_up ev_level* ev_lost armed}]
set_load 0.0154 [get_ports ev_req]

# The latch, the mutexes and the delays end in inverters; the host and the
# testbench drive through buffers.
set_driving_cell -lib_cell sg13g2_inv_1 [get_ports {inc dec done wake_done grant_*}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {rst_n pd ev_ack}]
