# Global routing of gannet_sar: Metal2 to Metal5, each layer's capacity reduced by 0.3 (the
# platform's 0.05 left the detailed router with most of the work; signoff help closing).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
