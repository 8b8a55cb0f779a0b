# The global router's layers and per-layer capacity adjustments (FASTROUTE_TCL, sourced at the
# floorplan, whose database keeps them for the global route step). The platform's own script
# derates every layer by 25 %; with it the global router put 92 % of its usage on M2 and M3 (36 %
# and 27 % of their derated capacity used, M4 4 %, M5 1 %: the flow bench's trial run on the
# working tree before commit fd9d6ba, before the merge of the read centring's cut), and the
# detailed router had 1,053 violations at 80 % of its first pass, on a design of about 1,075 um^2.
# M2 and M3 are derated further here, so that the global routes, and the detailed router's
# guides, take M4 and M5 for more of the longer connections (docs/flow.md: what it changed).
set_global_routing_layer_adjustment M2 0.55
set_global_routing_layer_adjustment M3 0.45
set_global_routing_layer_adjustment M4-$::env(MAX_ROUTING_LAYER) 0.25
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
