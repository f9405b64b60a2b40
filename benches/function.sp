EMBER-LATCH function, calibration and decisions at 45% duty
* =============================================================================
* function.sp  Whole circuit with the controller, 45% duty
* =============================================================================

.param duty=0.45
.include function.inc

.end
