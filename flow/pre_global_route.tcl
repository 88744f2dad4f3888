# ============================================================================
# pre_global_route.tcl   Layer adjustment for global routing
# ============================================================================
# Metal2 carries the cells' pin jogs, so global routing leaves most of it to
# the detailed router, which otherwise spends three passes on Metal2 shorts.
set_global_routing_layer_adjustment Metal2        0.8
set_global_routing_layer_adjustment Metal3-Metal5 0.3
