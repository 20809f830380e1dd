* ============================================================================
* hand_nocap.spice  sizes without the store
* ============================================================================
.param pump_n_w = 1 pump_n_l = 10 master_n_m = 10 master_l = 10
