# Global routing otherwise keeps nearly all wire on Metal2 and Metal3, where
# every cell pin is reached, and the detailed router then meets Metal2 shorts
# at the pins. Less room on those two layers moves the long wires up to Metal4
# and Metal5.
set_global_routing_layer_adjustment Metal2 0.85
set_global_routing_layer_adjustment Metal3 0.7
set_global_routing_layer_adjustment Metal4 0.1
set_global_routing_layer_adjustment Metal5 0.1
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
