* inverter, as an extraction would write it
.subckt inverter A OUT VDD VSS
X0 OUT A VSS VSS sg13_lv_nmos ad=68f pd=1.14u as=68f ps=1.14u w=0.4u l=0.13u
X1 OUT A VDD VDD sg13_lv_pmos ad=85f pd=1.34u as=85f ps=1.34u
+ w=0.5u l=0.13u
C0 A OUT 1.2e-17
R0 A VSS 1e12
.ends inverter
