*=============================================================================
* model_part.sp   schematic copy of model_cell and the load
*=============================================================================

* 3 kohm, so a deck that keeps this copy reads a quarter of the supply
.subckt model_cell a b
r1 a b 3k
.ends

.include model_load.sp
