* Small circuits for the switch-level evaluator.

.SUBCKT inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
.ENDS

* No PININFO, so VDD and VSS are taken by name. One device runs onto a continuation line.
.SUBCKT nand2 Y A B VDD VSS
MN0 Y A mid VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1 mid B VSS VSS
+ sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
.ENDS

.SUBCKT fight Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
.ENDS

* Transparent while G is high, held by a clocked keeper while G is low.
.SUBCKT tg_latch Q D G VDD VSS
*.PININFO D:I G:I Q:O VDD:B VSS:B
MN0 gb G VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 gb G VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
MN1 x G D VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 x gb D VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
MN2 Q x VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 Q x VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
MN3 fb Q VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 fb Q VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
MN4 x gb fb VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 x G fb VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
.ENDS

* The same latch without a keeper, so x holds by its charge alone.
.SUBCKT dynamic_latch Q D G VDD VSS
*.PININFO D:I G:I Q:O VDD:B VSS:B
MN0 gb G VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 gb G VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
MN1 x G D VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 x gb D VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
MN2 Q x VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 Q x VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
.ENDS

* Three inverting stages in a ring. The first is a NAND with EN, which starts the ring from a known state.
.SUBCKT ring_enable EN VDD VSS
*.PININFO EN:I VDD:B VSS:B
MN0 a EN mid VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1 mid c VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 a EN VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
MP1 a c VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
MN2 b a VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 b a VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
MN3 c b VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 c b VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
.ENDS

* Three inverters in a ring with no way in.
.SUBCKT ring VDD VSS
*.PININFO VDD:B VSS:B
MN0 b a VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 b a VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
MN1 c b VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 c b VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
MN2 a c VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 a c VDD VDD sg13_lv_pmos m=1 w=565.00n l=130.00n ng=1
.ENDS
