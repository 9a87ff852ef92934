* Stand-in for dimpl_lattdice_1 in tests/test_sim.py: ideal switches and sources, no devices.
* A switch samples D onto s while GATE is high, or always when latch is 0 (no latch).
* x0 = x2 = !s and x1 = x3 = s, a 0 at x_low and a 1 at vdd - x_high_drop, with a smooth step
* (20 mV wide) at vdd/2, which the 10 us steps of the deck's second transient need; Q = !x0.
* pi samples x(i-1) onto 10 fF while GATE is high and then floats, tied through r_settle to
* p_high_level if x(i-1) is at 1 and to p_low_level if it is at 0, and, for p0 and p2, to VSS
* through r_leak0 and r_leak2. The supply draws vdd / 10 MOhm. tests/test_sim.py writes a
* copy with other values on the .SUBCKT line.
.SUBCKT dimpl_lattdice_1 D GATE Q VDD VSS x_low=0.05 x_high_drop=0.05 latch=1
+ r_leak0=1e15 r_leak2=1e15 r_settle=1e15 p_high_level=1.15 p_low_level=0.05
.model standin_switch sw vt=0.6 vh=0.05 ron=1k roff=1e15
BSAMPLE sample VSS V = {latch} * V(GATE, VSS) + (1 - {latch}) * V(VDD, VSS)
SD s D sample VSS standin_switch
CS s VSS 10f
BX0 x0 VSS V = {x_low} + (V(VDD, VSS) - {x_high_drop} - {x_low})
+ / (1 + exp((V(s, VSS) - 0.5 * V(VDD, VSS)) / 0.02))
BX1 x1 VSS V = {x_low} + (V(VDD, VSS) - {x_high_drop} - {x_low})
+ / (1 + exp(-(V(s, VSS) - 0.5 * V(VDD, VSS)) / 0.02))
BX2 x2 VSS V = {x_low} + (V(VDD, VSS) - {x_high_drop} - {x_low})
+ / (1 + exp((V(s, VSS) - 0.5 * V(VDD, VSS)) / 0.02))
BX3 x3 VSS V = {x_low} + (V(VDD, VSS) - {x_high_drop} - {x_low})
+ / (1 + exp(-(V(s, VSS) - 0.5 * V(VDD, VSS)) / 0.02))
BQ Q VSS V = V(VDD, VSS) - V(x0, VSS)
SP0 p0 x3 GATE VSS standin_switch
SP1 p1 x0 GATE VSS standin_switch
SP2 p2 x1 GATE VSS standin_switch
SP3 p3 x2 GATE VSS standin_switch
CP0 p0 VSS 10f
CP1 p1 VSS 10f
CP2 p2 VSS 10f
CP3 p3 VSS 10f
RL0 p0 VSS {r_leak0}
RL2 p2 VSS {r_leak2}
BT0 target0 VSS V = {p_low_level} + ({p_high_level} - {p_low_level})
+ / (1 + exp(-(V(x3, VSS) - 0.5 * V(VDD, VSS)) / 0.02))
RS0 p0 target0 {r_settle}
BT1 target1 VSS V = {p_low_level} + ({p_high_level} - {p_low_level})
+ / (1 + exp(-(V(x0, VSS) - 0.5 * V(VDD, VSS)) / 0.02))
RS1 p1 target1 {r_settle}
BT2 target2 VSS V = {p_low_level} + ({p_high_level} - {p_low_level})
+ / (1 + exp(-(V(x1, VSS) - 0.5 * V(VDD, VSS)) / 0.02))
RS2 p2 target2 {r_settle}
BT3 target3 VSS V = {p_low_level} + ({p_high_level} - {p_low_level})
+ / (1 + exp(-(V(x2, VSS) - 0.5 * V(VDD, VSS)) / 0.02))
RS3 p3 target3 {r_settle}
RSUPPLY VDD VSS 10Meg
.ENDS
