# neeradix logic global routing layers

# Keep signals off met1 where the cells' pins and rails crowd it. With half of
# the wire on met1 the first detailed routing pass left over a thousand met1
# shorts, and met2 to met5 have room to spare.
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
