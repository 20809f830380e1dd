* ============================================================================
* sizes_garbled.spice  line 7 is neither comment nor .param
* ============================================================================

.param good_w=1

xgarbled a b c cell
