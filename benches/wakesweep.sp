* wakesweep   wake-up at eight release phases over a source period
*=============================================================================
* wakesweep.sp   the wake bench at eight release phases
*=============================================================================

.control
set num_threads=1
set phases = ( 0 0.125 0.25 0.375 0.5 0.625 0.75 0.875 )
.endc

.include wake.sp

.end
