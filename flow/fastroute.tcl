# Global routing layers

# Take more capacity off met1 than the platform does, because its rails and
# the cells' pin access crowd it and the detailed router then spends most
# of its passes clearing met1 shorts
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
