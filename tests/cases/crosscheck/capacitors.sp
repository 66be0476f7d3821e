* Ideal loads with the ports of the ideal flop, for the capacitance bench. D carries 10 fF,
* and a switch adds 5 fF while CLK is high in clock_high_load and while it is low in
* clock_low_load. Q is held low and Q_N high through 1 kOhm.
.model half sw vt=0.6 vh=0 ron=1k roff=1e12

.subckt plain_load Q Q_N CLK D VDD VSS
cd D VSS 10f
rq Q VSS 1k
rqn Q_N VDD 1k
.ends

.subckt clock_high_load Q Q_N CLK D VDD VSS
cd D VSS 10f
sadd D added CLK VSS half
cadded added VSS 5f
rq Q VSS 1k
rqn Q_N VDD 1k
.ends

.subckt clock_low_load Q Q_N CLK D VDD VSS
cd D VSS 10f
eclockbar clockbar VSS VDD CLK 1
sadd D added clockbar VSS half
cadded added VSS 5f
rq Q VSS 1k
rqn Q_N VDD 1k
.ends
