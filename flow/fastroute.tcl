# met1 carries the rails and every pin's landing, so global routing leaves half of it
# free and sends the longer wires up to met2 and met3
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-met5 0.2

set_routing_layers -clock met3-met5
set_routing_layers -signal met1-met5
