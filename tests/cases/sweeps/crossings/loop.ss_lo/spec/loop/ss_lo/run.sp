* run at ss, 1.62 V, -40 C, res low, cap low
.option seed=1
.temp -40
