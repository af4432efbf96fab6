* run at ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs
.temp 85
