# Cell of no sites

cell site_zero 0
