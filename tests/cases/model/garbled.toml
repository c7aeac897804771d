# A parameter file cut short in the middle of a table
[corner]
name = "tt"

[ota]
gm1 = 3.179e-05
tau1 = = 7.5e-09
