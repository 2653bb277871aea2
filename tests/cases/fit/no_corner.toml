[[spec]]
name = "area"
figure = "dco.area_um2"
max = 12000
