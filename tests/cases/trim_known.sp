Trim sweep against a comparator with a known trip point at each code
* =============================================================================
* trim_known.sp  Known-answer case for trim_sweep.inc
* =============================================================================
* The stand-in decides at once from the slewed test level, with no clock.
* Its trip point follows the code on the pin sources through the table of
* btrip. Steps are 2.4 mV except 2.9 mV into code -7 and 1.9 mV into code
* +8. The runner replaces the table, and the transient line with that of
* trim_monotonic.sp.

.option reltol=1e-4

vdda      vdda       0  1.8
vset_s    set_s      0  0
vset_m3   set_m3     0  0
vset_m2   set_m2     0  0
vset_m1   set_m1     0  0
vset_m0   set_m0     0  0

bcode     code       0  v = (v(set_s) > 0.9 ? 1 : -1) * (8 * (v(set_m3) > 0.9) + 4 * (v(set_m2) > 0.9)
+                                                      + 2 * (v(set_m1) > 0.9) + (v(set_m0) > 0.9))
btrip     trip       0  v = pwl(v(code),
+ -15,  -35.700m,  -14,  -33.300m,  -13,  -30.900m,  -12,  -28.500m,  -11,  -26.100m,  -10,  -23.700m,
+  -9,  -21.300m,   -8,  -18.900m,   -7,  -16.000m,   -6,  -13.600m,   -5,  -11.200m,   -4,   -8.800m,
+  -3,   -6.400m,   -2,   -4.000m,   -1,   -1.600m,    0,    0.800m,    1,    3.200m,    2,    5.600m,
+   3,    8.000m,    4,   10.400m,    5,   12.800m,    6,   15.200m,    7,   17.600m,    8,   19.500m,
+   9,   21.900m,   10,   24.300m,   11,   26.700m,   12,   29.100m,   13,   31.500m,   14,   33.900m,
+  15,   36.300m)

vtest     test       0  0
rslew     test       test_slew  1k
cslew     test_slew  0  45f
bout      out        0  v = (v(test_slew) > v(trip)) ? 1.8 : 0

.control
let trip = 0
let t_search = 10e-9
stop when time > $&t_search
tran 20p 5870.5n
.include ../../benches/trim_sweep.inc
.endc

.end
