# ser8 hand-off into tx_mux21
# From the handoff bench, worktree run of 21 December 2026 at tt, ss_hot and
# ff_cold (schematic, tx_mux41 extracted): the largest out_max_ns and the
# smallest out_min_ns, each rounded outward to 10 ps.
set_output_delay -clock sclk -max 2.51 [get_ports {ser8[*]}]
set_output_delay -clock sclk -min -0.04 [get_ports {ser8[*]}]
