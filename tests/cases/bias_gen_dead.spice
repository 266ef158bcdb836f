* ----------------------------------------------------------------------------
* bias_gen_dead.spice  dead I0 reference, a test condition
* ----------------------------------------------------------------------------
* Test condition, not the product: a bias_gen whose I0 sink is held off, as a
* generator stuck in its zero-current state or an open reference would leave
* it. The IP's search must then end at code 31 with RAIL high. Same ports as
* blocks/bias_gen.spice.

.subckt bias_gen I0 VDD VSS

* sink held off
IOFF  I0   VSS  1p ; leakage only, 1e-7 of the 10 uA that I0 sinks at tt

.ends bias_gen
