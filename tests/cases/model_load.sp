*=============================================================================
* model_load.sp   1 kohm load
*=============================================================================

.subckt model_load a
+ b
r1 a b 1k
.ends model_load
