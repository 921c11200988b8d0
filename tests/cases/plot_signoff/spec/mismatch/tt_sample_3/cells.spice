* The cells of this bench
* ta_stage1, extracted by Magic
* made-up test data for the unit tests of doc/plots.py, not a simulation
