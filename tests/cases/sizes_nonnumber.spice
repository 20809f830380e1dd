* ============================================================================
* sizes_nonnumber.spice  expression where a number belongs
* ============================================================================

.param good_w=1
.param bad_w={good_w*2}
