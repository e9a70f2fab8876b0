entry grid 0.005 um x.1b
set row.height 4.07
