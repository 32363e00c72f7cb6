# Pin one grid step past its Metal1

cell pin_off_metal 1
rect m1 0.10 1.00 0.26 2.00
pin A input signal 0.10 1.00 0.265 2.00
