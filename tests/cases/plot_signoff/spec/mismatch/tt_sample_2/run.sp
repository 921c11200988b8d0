* run at tt, 1.8 V, 27 C
* made-up test data for the unit tests of doc/plots.py, not a simulation
.end
