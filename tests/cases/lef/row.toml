# Row figures for the LEF tests, the kit's CoreSite and layer numbers

[site]
name = "CoreSite"
width = 0.48
height = 3.78

[layers]
boundary = [189, 4]
pin = [8, 2]
label = [8, 25]
