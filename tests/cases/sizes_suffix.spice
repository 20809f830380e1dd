* ============================================================================
* sizes_suffix.spice  every SPICE scale factor
* ============================================================================

.param c_f=5f c_p=3p c_n=2.5n c_u=0.42u c_m=10m
.param c_k=2k c_meg=1.5meg c_upper=3P c_exp=1e-3u c_neg=-20m
