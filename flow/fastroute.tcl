# Global routing on Metal2 to Metal5 with each layer's capacity cut by 30%: with the tracks of
# make_tracks.tcl, the kit notes (signoff help closing) found routing a third as long.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
