ZINLO load step on the whole drawn macro, 0.1 to 20 to 0.1 mA in 100 ns, 100 pF

xdut vin 0 vref lpm vout zinlo

.include $ROOT/benches/load_step.inc
.end
