* One inverter, whose layout tests/test_diffusion.py draws with klayout.db. The output is spelled Out
* here and OUT on its layout label.
.SUBCKT inverter A Out VDD VSS
*.PININFO A:I Out:O VDD:B VSS:B
MN0 Out A VSS VSS sg13_lv_nmos w=400.00n l=130.00n ng=1 m=1
MP0 Out A VDD VDD sg13_lv_pmos w=500.00n l=130.00n ng=1 m=1
.ENDS
