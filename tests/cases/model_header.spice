*=============================================================================
* model_header.spice   stand-in corner header
*=============================================================================

.option reltol=1e-4
.temp 27
.param vdd=1.5
