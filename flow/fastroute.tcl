# Global routing layers of pll_ctrl

# Keep most of M2 and M3 for pin access, because every pin is on M1 and DFFASRHQNx1 blocks six of
# the seven M2 tracks over itself. Routes pushed up to M4 and M5 cut the detailed router's M2
# end-of-line violations and its CPU.
set layers $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_global_routing_layer_adjustment $layers 0.25
set_global_routing_layer_adjustment M2 0.9
set_global_routing_layer_adjustment M3 0.6

set_routing_layers -signal $layers
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
