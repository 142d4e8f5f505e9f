# The register pins bring over a thousand wires from the edges to the middle. Taking capacity
# off Metal2 and Metal3 puts them on Metal4 and Metal5, away from the cells' pins, which halves
# the detailed router's time.
set_global_routing_layer_adjustment Metal2 0.75
set_global_routing_layer_adjustment Metal3 0.55
set_global_routing_layer_adjustment Metal4 0.2
set_global_routing_layer_adjustment Metal5 0.2
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
