* ==============================================================================
* staircase.sp   Start of the 79 GHz power staircase
* ==============================================================================

* Zero input for one 2 ns window, then -32 and -30 dBm for 10 ns each, which
* give V(-40). Each power is added by a series source of its own whose delay
* is a whole number of periods, so that the steps add in phase. The ppe and
* noise benches read V(-40) from these two steps; ppe.sp goes on from t30.
.func amplitude(power) {sqrt(200e-3*pow(10, power/10))}
.param frf    = 79e9
.param hold32 = 790
.param hold30 = 790
.param t32    = {158/frf}
.param t30    = {t32 + hold32/frf}
