# laoris_cal: global routing layers and their derating (ORFS's FASTROUTE_TCL). With the tracks of
# make_tracks.tcl, 30 % of each layer's capacity held back (the platform holds 5 %) leaves the
# detailed router room: global and detailed routing of this block took 34 s on two threads, against
# 75 s with the platform's tracks and derating, both ending clean.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
