# GLOBAL ROUTING
# The platform reserves 5 % of each layer. Reserving 30 % leaves the detailed router fewer conflicts to repair.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
