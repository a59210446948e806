# ----------------------------------------------------------------------------
# fastroute.tcl  Global routing layers and capacity
# ----------------------------------------------------------------------------

# met1 also carries the cells' pins, so its capacity is cut harder than the
# platform's 20%. Global routes then climb to met2 and met3 sooner, and the
# detailed router meets fewer met1 shorts.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
