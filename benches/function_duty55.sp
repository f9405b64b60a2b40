EMBER-LATCH function, calibration and decisions at 55% duty
* =============================================================================
* function_duty55.sp  Whole circuit with the controller, 55% duty
* =============================================================================

.param duty=0.55
.include function.inc

.end
