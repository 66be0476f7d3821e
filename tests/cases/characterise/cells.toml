# Cells of the characteriser's tests

[ideal_flop]
drive = 1
nearest = "none"
inputs = ["CLK", "D"]
outputs = { Q = "IQ", Q_N = "IQN" }

[ideal_flop.ff]
variables = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"
