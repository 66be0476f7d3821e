* inverter with a diode, an element that is not known here
.subckt inverter A OUT VDD VSS
X0 OUT A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X1 OUT A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
D0 VSS A dantenna
.ends inverter
