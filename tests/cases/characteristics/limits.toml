[[spec]]
name = "undershoot"
figure = "load_step.undershoot_mv"
max = 250
unit = "mV"
about = "Undershoot at the rising edge (extracted)"

[[spec]]
name = "pm_fast"
figure = "loop_fast.pm_deg"
min = 45
unit = "deg"
about = "Phase margin in fast mode (extracted)"

[[spec]]
name = "dropout"
figure = "dropout.dropout_mv"
max = 300
unit = "mV"
about = "Dropout at 20 mA (schematic)"

[[spec]]
name = "model_ugf"
figure = "model.ugf_error_pct"
max = 20
unit = "%"
about = "Model crossover against the transistor loop"

[[spec]]
name = "noise"
figure = "noise.vrms_uv"
max = 100
unit = "uV"
stretch = true
about = "Stretch: integrated output noise"
