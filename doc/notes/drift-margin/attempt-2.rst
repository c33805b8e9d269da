Drift margin, attempt 2: a smaller share through more X2 current
================================================================

P_C gained one P_B unit (two gates), which raises X2 from 25 to 30 uA while the sensor's share stays at 5 uA, the int_lossless nMOS diode and copies were widened by 1.2 to keep their density, and C2 went to 32 units. On the schematic (``signoff sim signoff/prism_biquad.toml drift --schematic``, three corners) the worst f0_drift read -13.89 % at fast_hot, 125 C, 2.97 V, no better than the adopted circuit. The supply at tt rose to 203.4 uA, over the 200 uA that the fourth-order cascade allows, the noise to 15.03 nA, and trimmed_overshoot to 10.39 % with f0 at tt 1163.5 kHz. The route was dropped, and the ladder, which a smaller share would have needed resized, was left as it is.
