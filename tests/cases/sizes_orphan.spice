* ============================================================================
* sizes_orphan.spice  continuation line with no .param above
* ============================================================================

+ orphan_w=1
