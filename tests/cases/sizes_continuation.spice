* ============================================================================
* sizes_continuation.spice  one statement over three lines
* ============================================================================

.param first_w=1
+ second_w=2u
* between the continuation lines
+ third_w=0.5
.param fourth_w=4
