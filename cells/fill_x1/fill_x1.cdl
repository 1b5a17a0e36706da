* fill, one site: carries the wells, implants and ring stripes across a placement gap
.SUBCKT fill_x1 VDD VSS
*.PININFO VDD:P VSS:G
.ENDS
