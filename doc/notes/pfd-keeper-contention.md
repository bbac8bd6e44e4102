# pfd: output keeper as strong as the driver (slow simulation, late edges)

Cause: the complementary outputs upb/dnb were first driven by inv_1 against a cross-coupled inv_1
keeper pair of equal strength. The keeper held upb until up had switched: upb rose 48 ps after up
fell, and the fight around mid-swing made the transient crawl (minutes for 50 ns).

Fix: upb and dnb are driven by inv_2 against the inv_1 keepers. Crossing skew at tt is now within
56 ps (pfd bench, pfd_skew_ps), with the PMOS pair switching make-before-break.
