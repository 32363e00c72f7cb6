# Cell script with an unclosed bracket

cell script_garbled 1
rect m1 0.10 1.00 [expr {0.26 + 0} 2.00
