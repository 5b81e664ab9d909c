# Provisional until the tx_mux21 capture bench gives its numbers
set_output_delay -clock sclk -max 2.1 [get_ports {ser8[*]}]
set_output_delay -clock sclk -min -0.2 [get_ports {ser8[*]}]
