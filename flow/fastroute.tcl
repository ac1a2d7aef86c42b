# ============================================================================
# fastroute.tcl    Global routing layers and capacities of the logic
# ============================================================================

# M2 and M3 keep 35% of their tracks in global routing, so that the longer
# wires go up to M4 and M5 and the detailed router meets fewer end-of-line
# conflicts beside the M1 pins. The other layers keep the platform's 0.25.
set_global_routing_layer_adjustment M2-M3                         0.65
set_global_routing_layer_adjustment M4-$::env(MAX_ROUTING_LAYER)  0.25

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
