[[cell]]
name = "sg13g2_dfrbp_1"
inputs = ["CLK", "D", "RESET_B"]
outputs = { Q = "IQ", Q_N = "IQN" }
ff = { clocked_on = "CLK", next_state = "DATA", clear = "!RESET_B" }
storage = { net5 = "IQ", net2 = "IQN" }
