# A scan flop with a clear, whose nearest shipped flop is our scan flop with a preset

[probe_sdfrbp_1]
drive = 1
nearest = "sg13seq_sdfsbp_1"
inputs = ["CLK", "D", "RESET_B", "SCD", "SCE"]
outputs = { Q = "IQ", Q_N = "IQN" }

[probe_sdfrbp_1.ff]
variables = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "(SCD&SCE)|(D&!SCE)"
clear = "!RESET_B"
