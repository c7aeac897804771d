# Model parameters of the drawn ota at tt, fitted by the model bench
# (signoff sim signoff/twiller.toml model --corner tt, 25 December 2026), rounded to four digits.

[corner]
name = "tt"

[ota]
gm1       = 3.179000e-05
tau1      = 7.507000e-09
gmf1      = 2.659000e-05
tauf      = 3.986000e-09
gm2       = 1.304000e-04
tau2      = 7.042000e-09
gmc1      = 3.456000e-04
gmc1_gate = 2.827000e-04
tauc1     = 3.583000e-09
gmc2      = 5.546000e-04
gmc2_gate = 4.566000e-04
tauc2     = 5.406000e-09
gmc_gate  = 7.503000e-04
gmn       = 1.264000e-03
gmp       = 1.113000e-03
g1        = 3.799000e-08
g2        = 1.169000e-07
gvc       = 9.175000e-04
gbg       = 7.481000e-06
gpg       = 4.329000e-06
gout      = 1.809000e-05
gd        = 1.535000e-05
c1        = 2.840000e-12
c2        = 2.380000e-13
cvc       = 5.423000e-13
cgs       = 3.944000e-13
cbg       = 3.283000e-13
cpg       = 3.843000e-13
cout      = 4.394000e-13
cd        = 2.071000e-14
cc        = 4.830000e-12
cb        = 4.836000e-12
co2       = 1.024000e-12
cload     = 1.000000e-10

[supply]
g_v1  = 1.463000e-06
c_v1  = 3.564000e-13
g_v2  = 4.281000e-06
c_v2  = -5.217000e-13
g_vc  = -3.880000e-06
c_vc  = -9.398000e-13
g_bg  = 2.831000e-07
c_bg  = 3.602000e-14
g_pg  = 4.270000e-06
c_pg  = 2.856000e-13
g_out = 1.121000e-03
c_out = 2.044000e-14

[noise]
white          = 2.235000e-07
flicker_corner = 1.889000e+04

[trim]
unit          = 3.079000e-04
offset_code64 = -2.832000e-04
open_time     = 1.200000e-05

[operating]
vdd  = 1.800000e+00
temp = 2.700000e+01
