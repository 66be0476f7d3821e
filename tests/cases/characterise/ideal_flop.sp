* Ideal positive-edge flops built from switches, for tests of the characteriser's searches.
* The master follows D through 1 kOhm into 100 fF while CLK is low, and the slave follows the
* master through 10 kOhm into 10 fF while CLK is high; both switches act at half of VDD.
.model half sw vt=0.6 vh=0 ron=1k roff=1e12
.model slow sw vt=0.6 vh=0 ron=10k roff=1e12

.subckt ideal_flop Q Q_N CLK D VDD VSS
eclockbar clockbar VSS VDD CLK 1
smaster D m clockbar VSS half
cmaster m VSS 100f
ebuffer mb VSS m VSS 1
sslave mb s CLK VSS slow
cslave s VSS 10f
eq Q VSS s VSS 1
eqn Q_N VSS VDD s 1
.ends
