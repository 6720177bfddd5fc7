[[point]]
name = "inv_fall"
cell = "case__inv"
related_pin = "A"
input_edge = "rise"
output_pin = "Y"
output_edge = "fall"
table = "delay"
timing_sense = "negative_unate"
slew_ns = 0.3
load_pf = 0.0025
side = {}

[[point]]
name = "inv_fall_transition"
cell = "case__inv"
related_pin = "A"
input_edge = "rise"
output_pin = "Y"
output_edge = "fall"
table = "transition"
timing_sense = "negative_unate"
slew_ns = 1.25
load_pf = 0.0085
side = {}

[[point]]
name = "mux_s_rise_y_fall"
cell = "case__mux"
related_pin = "S"
input_edge = "rise"
output_pin = "Y"
output_edge = "fall"
table = "delay"
timing_sense = "negative_unate"
slew_ns = 0.1
load_pf = 0.001
side = {A0 = 0, A1 = 1}

[[point]]
name = "mux_s_fall_y_fall"
cell = "case__mux"
related_pin = "S"
input_edge = "fall"
output_pin = "Y"
output_edge = "fall"
table = "delay"
timing_sense = "positive_unate"
slew_ns = 1.5
load_pf = 0.01
side = {A0 = 1, A1 = 0}
