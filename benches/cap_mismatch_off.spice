* MIM mismatch held off: the combined models scale every cap_mim_m3_1 draw by sw_mm_cmim.
.param sw_mm_cmim = 0
