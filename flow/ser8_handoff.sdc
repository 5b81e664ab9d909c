# ser8 hand-off into tx_mux21
# From the handoff bench at tt, ss_hot and ff_cold: the largest out_max_ns
# (worktree run of 21 December 2026, tx_mux41 extracted) and the smallest
# out_min_ns (clean clone of commit bc5d406, tx_mux41 and tx_clkbuf
# extracted), each rounded outward to 10 ps.
set_output_delay -clock sclk -max 2.51 [get_ports {ser8[*]}]
set_output_delay -clock sclk -min -0.06 [get_ports {ser8[*]}]
