# Pin on exactly its Metal2

cell pin_on_metal2 2
rect m2 0.20 1.50 0.80 1.70
pin A input signal 0.20 1.50 0.80 1.70 m2
