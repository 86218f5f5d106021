# ------------------------------------------------------------------------
# fastroute.tcl   global routing layers and capacity
# ------------------------------------------------------------------------

set layers $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# Global routing keeps 30 % of each layer in reserve (the kit's script keeps
# 5 %), so the detailed router starts from guides that are spread out.
set_global_routing_layer_adjustment $layers 0.3
set_routing_layers -signal $layers
