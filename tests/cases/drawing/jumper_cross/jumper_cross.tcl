# Poly jumper under a Metal1 wire

cell jumper_cross 3
wire {0.72 1.20 0.72 2.60}
jumper {0.24 1.90 1.20 1.90}
pin A input signal 0.11 1.82 0.37 1.98
