# global routing for the sar logic

# Each layer keeps 70 % of its tracks for the global router, which leaves the
# detailed router room on the denser track grid.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
