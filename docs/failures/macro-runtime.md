# Whole-macro run over its time budget

Seen: 3 us of the load1 stimulus at tt took 25.6 min on one core with KLU and
reltol 1e-3, against a budget of 20 min (the sparse solver was about twice
as slow again).  About 25 s of each run is set-up.

Cause: about 2,200 MOSFETs (800 of them in the controller's kit cells and 560
in the 28 shifters) at about 80 time points a cycle.

Fix: reltol 2e-3 for the whole-macro decks: the same run took 18.7 min.  The
figures moved by 3.7 mV (l1_min_v 1.3949 to 1.3912 V), 3.5 mV (ripple 35.4 to
38.9 mV) and 0.7 points (efficiency 56.8 to 57.5 %).  The loop runs in a limit cycle, so
a change of time step also moves its trajectory; these differences are the
price of the faster setting.  Block benches keep their tighter settings.
