* Stand-in extracted netlist for tests/test_strike.py. As in an extracted netlist, the devices are
* X calls of the kit's sg13_lv_nmos and sg13_lv_pmos, which this file does not define.
* strike_extracted calls strike_inverter, defined here. No subcircuit calls strike_spare.
.SUBCKT strike_inverter A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ENDS
.SUBCKT strike_spare A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS
.SUBCKT strike_extracted D GATE Q VDD VSS
X0 n1 GATE D VSS sg13_lv_nmos w=0.50u l=0.13u
XI1 n1 Q VDD VSS strike_inverter
.ENDS
