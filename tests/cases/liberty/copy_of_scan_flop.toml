# Our scan flop's function under another name and spelling, which the check must catch

[probe_sdfsbp_1]
drive = 1
nearest = "sg13seq_sdfsbp_1"
inputs = ["CLK", "D", "SCD", "SCE", "SET_B"]
outputs = { Q = "IQ", Q_N = "IQN" }

[probe_sdfsbp_1.ff]
variables = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "(SCE*SCD)+(!SCE*D)"
preset = "!SET_B"
