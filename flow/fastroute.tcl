# Global routing layers

# Keep global routes off Metal2
# Every cell pin is reached from Metal2, and global routes there collided with
# the pin vias: the detailed router needed three times the CPU to clear them.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 1.0
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
