Log check that matched a node name
==================================

The first ``iip3_points`` run failed at tt with a clean log, because its check
for ngspice errors was the pattern ``*rror*``, which also matches the bias node
``vt_mirror`` that the operating-point listing prints. The new benches now share
one runner, ``spiceout::run_ngspice``, which looks for the whole word "error"
and for the other failures that ngspice writes only to its log.
