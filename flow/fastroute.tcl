# Global routing

# Reserve 30% of each layer (the platform reserves 5%), so that global routes spread and the
# detailed router has fewer violations to repair.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
