* model_deck   divider through an included part, for the extraction tests
*=============================================================================
* model_deck.sp   assembler and reader case
*=============================================================================

.param vdd = 1.8 gain = 2
.param tstop = 1u

.include model_part.sp

*--- divider -------------------------------------------------------------------
vsup   sup   0     {vdd}
xtop   sup   mid   model_cell
xbot   mid   0     model_load

.tran 10n {tstop}

.csparam gain = {gain}

.control
run
meas tran vmid find v(mid) at=0.8u
let scaled = vmid * gain
print vmid scaled
.endc

.end
