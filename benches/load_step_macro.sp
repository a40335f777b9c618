ZINLO load step on the whole drawn macro, 0.1 to 20 to 0.1 mA in 100 ns, 100 pF

* LEVELS
* lpm tied to vin in low-power mode
.param ilow=0.1m ihigh=20m logic={vdd}

* KLU solves this deck about 15% faster than the default solver with the same
* figures. The variant's deck keeps the default, because KLU stalls there at ss_hot.
.option klu

xdut vin 0 vref lpm vout zinlo

.include $ROOT/benches/load_step.inc
.end
