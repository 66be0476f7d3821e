* Storage nodes held only by 1 GOhm keepers, read through a steep ideal comparator
.subckt rcnode Q Q_N CLK D VDD VSS
cx x VSS 10f
rx x VDD 1g
cy y VSS 200f
ry y VDD 1g
bq Q VSS v = v(VDD,VSS) / 2 * (1 + tanh(1000 * (v(x,VSS) - v(VDD,VSS) / 2)))
bqn Q_N VSS v = v(VDD,VSS) - v(Q,VSS)
rclk CLK VSS 1meg
rd D VSS 1meg
.ends
