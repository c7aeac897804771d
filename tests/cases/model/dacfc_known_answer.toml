# ----------------------------------------------------------------------
# dacfc_known_answer.toml  DACFC compensation case, worked by hand
# ----------------------------------------------------------------------
# Stage values of the drawn ota, fitted at tt by the model bench
# (signoff sim signoff/twiller.toml model --corner tt, 25 December 2026).
# gm3 is both output devices, Co2 is V2 with the damping capacitor and the
# class-AB coupling in series with pgate, and A0 is the loop gain at 10 Hz.
[stages]
gm1 = 31.79e-6
gm2 = 130.4e-6
gm3 = 2.377e-3
co1 = 2.840e-12
co2 = 1.618e-12
cl  = 100e-12
a0  = 2.780e5

# Case 1 of the single-Miller review (Section 4.3), for 70 degrees.
# The two zeros of eq. 17 are placed on its complex pair, b1 = a1 and
# b2 = a2, which gives gmc^2 = Cc^2 Co1 / (2 a2 (Co1 - Cc)) and
# gmf1 = 2 a2 gmc gm1 gm2 / (Cc Co1), with a2 = Co2 CL / (gm2 gm3)
# = 5.221e-16 s^2. Eq. 18 with phiB = 0, tan(phi) = gmc Cc / (gm1 Co1),
# then leaves Cc^4 = 2 a2 (Co1 - Cc) gm1^2 Co1 tan^2(phi), whose root is
# the Cc below, and the buffer and feed-forward values follow.
[compensation]
phase_margin = 70.0
gmc          = 120.8e-6
gmf1         = 89.64e-6

# Table 1, DACFC Case 1: Cc / CL = GNm1 cNo1 tan(phi - phiB) / GNmc,
# with the normalised values GNm1 = gm1/gm3, GNmc = gmc/gm3, cNo1 = Co1/CL.
# The table prints GNm2 where eq. 18 has GNmc; eq. 18 is followed here.
[closed_form]
miller_capacitor = 2.054e-12
