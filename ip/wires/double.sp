* Detector and pump wire load doubled
.param cwire_dp = 0.3f
