* inverter with a device model that carries no known diffusion
.subckt inverter A OUT VDD VSS
X0 OUT A VSS VSS sg13_hv_nmos w=0.4u l=0.45u
X1 OUT A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends inverter
