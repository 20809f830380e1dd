* ============================================================================
* sizes_duplicate.spice  one name set twice
* ============================================================================

.param pump_w=1
.param PUMP_W=2
