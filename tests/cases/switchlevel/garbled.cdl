* Inverters with one broken device line each.

.SUBCKT no_bulk Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
.ENDS

.SUBCKT bad_parameter Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=420.00n l 130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
.ENDS

.SUBCKT resistor Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
R0 Y VDD 10k
.ENDS
