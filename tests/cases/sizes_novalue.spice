* ============================================================================
* sizes_novalue.spice  name and equals sign without a value
* ============================================================================

.param lonely_w=
