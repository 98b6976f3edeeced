# ============================================================================
# fastroute.tcl : global routing layers and capacities
# ============================================================================
# met1 carries the rails and every pin's landing, so global routing leaves half of it free
# and sends more of the signals up to met2 and met3.
set_global_routing_layer_adjustment met1 0.50
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.20

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
