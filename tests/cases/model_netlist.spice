*=============================================================================
* model_netlist.spice   stand-in netlist with model_cell
*=============================================================================

.subckt model_cell a b
r1 a b 1k
.ends
