# icefall_sense_rx global routing

# reduce Metal2 to Metal5 capacity by 0.3, not the platform's 0.05, to leave the detailed
# router room on these tracks
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
