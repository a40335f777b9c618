# ZINLO50 undershoot and overshoot, attempt 5: the dip detector beside Cb, and a sink on vout for the rise

The pull-down booster keeps Cb and its sense device on gb for the ramp. The dip detector of attempt 4 drives a second, small sense device on its own gate into the same mirror node db, so the two add. For the falling edge a mirror image was tried: a pfet common gate on pch with its source coupled to vout, whose drain drives a thin nfet sink on vout through a capacitor, off at rest.

Run: the scratch deck of attempt 4, schematic, ss_hot at 3.0 V.

| figure | first cut | attempt 5 |
|---|---|---|
| undershoot | 317.6 mV | 230.5 mV (fast run), 235.0 mV (edge 2 us after low-power mode) |
| overshoot | 450.8 mV | 444.7 mV |

What the waveforms show: the dip is met at ss_hot. The falling edge is not a spike but a ramp: vout climbs at about 4 mV/ns through the whole 100 ns, because the pass current lags the load by only 0.4 to 0.8 mA. A slope detector sees 4 mV/ns through about 1 pF, a few microamperes, and its drain moved 0.27 V, far short of turning the sink on. The overshoot needs a detector of vout's level with gain.

Result: the dip detector and its sense device are kept (they are in the design, with a larger coupling capacitor). The rise detector and the sink are not.
