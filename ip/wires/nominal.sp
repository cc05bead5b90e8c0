* Detector and pump wire load at its estimate
.param cwire_dp = 0.15f
