# Global routing of icefall_sense_rx on ihp-sg13g2 (FASTROUTE_TCL).
# Capacity of Metal2 to Metal5 reduced by 0.3 (the platform uses 0.05): with the tracks of
# make_tracks.tcl this leaves the detailed router room ('signoff help closing', ihp-sg13g2).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
