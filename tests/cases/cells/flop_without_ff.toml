[[cell]]
name = "sg13g2_dfrbp_1"
inputs = ["CLK", "D", "RESET_B"]
outputs = { Q = "IQ", Q_N = "IQN" }
storage = { net5 = "IQ", net2 = "IQN" }
