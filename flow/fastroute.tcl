# FASTROUTE_TCL of flow/config.mk: the platform's global routing set-up with more of met1
# and met2 held back. With the platform's 0.2 on every layer the first run's global routing
# used met1 39 % and met2 43 %, met3 and met4 under 9 %, and the detailed router began with
# 1,526 violations, most of them met1 shorts (634 s in all). With these adjustments (and no
# adder cells) met3 and met4 took 17 % and 22 %, the router began with 1,440 and took 512 s.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.4

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
