# ---------------------------------------------------------------------------
# fastroute.tcl  Global routing layers of the step decoder
# ---------------------------------------------------------------------------

# An adjustment of 0.3 in place of the platform's 0.05 shortens detailed
# routing on the tracks of make_tracks.tcl.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
