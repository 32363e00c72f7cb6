# Cell script that draws a cell of another name

cell name_other 1
