entry grid 0.005 um x.1b
entry row.heigth 4.07 um specification
