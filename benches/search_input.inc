* =============================================================================
* search_input.inc  Differential input set by the trip-point search
* =============================================================================

* vtest is altered while the transient is stopped; the RC gives the step
* an edge of about 100 ps.
vtest     test       0  0
rslew     test       test_slew  1k
cslew     test_slew  0  45f
bdiff     vdiff      0  v = v(test_slew)
