* The inverter with the drain of its nmos moved from Out to VDD.
.SUBCKT inverter A Out VDD VSS
*.PININFO A:I Out:O VDD:B VSS:B
MN0 VDD A VSS VSS sg13_lv_nmos w=400.00n l=130.00n ng=1 m=1
MP0 Out A VDD VDD sg13_lv_pmos w=500.00n l=130.00n ng=1 m=1
.ENDS
