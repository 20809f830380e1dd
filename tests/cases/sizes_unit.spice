* ============================================================================
* sizes_unit.spice  unit letters after the scale factor
* ============================================================================

.param store_c=0.8pF
