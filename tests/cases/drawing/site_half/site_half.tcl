# Cell of a site and a half

cell site_half 1.5
