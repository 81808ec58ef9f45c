# Metal 1 holds the rails and the cells' pin landings, and routing it at the platform's 20 %
# reduction left hundreds of metal 1 shorts for the detailed router to repair. Global routing
# keeps 90 % of it free, so the wiring moves to metal 2 and 3.
set_global_routing_layer_adjustment met1 0.9

# the block needs no metal 5, and every layer enlarges the detailed router's grid
set_routing_layers -signal met1-met4 -clock met3-met4
