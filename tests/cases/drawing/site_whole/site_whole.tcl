# Smallest legal cell

cell site_whole 1
