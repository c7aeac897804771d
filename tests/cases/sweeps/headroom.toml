margin_mv = 50

[[exception]]
devices = ["xdac.xmip", "xdac.xmin"]
reason  = "bit inverter"
