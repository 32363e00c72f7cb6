# Pin on Metal2 over a shape drawn on Metal1 only

cell pin_off_metal2 2
rect m1 0.20 1.50 0.80 1.70
pin A input signal 0.20 1.50 0.80 1.70 m2
