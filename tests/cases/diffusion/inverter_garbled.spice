* inverter whose nmos line has lost its bulk terminal
.subckt inverter A OUT VDD VSS
X0 OUT A VSS sg13_lv_nmos w=0.4u l=0.13u
X1 OUT A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends inverter
