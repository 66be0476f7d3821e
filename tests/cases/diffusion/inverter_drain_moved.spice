* inverter whose nmos drain has moved from OUT to A
.subckt inverter A OUT VDD VSS
X0 A A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X1 OUT A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends inverter
