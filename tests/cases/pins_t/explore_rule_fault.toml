# pins_t fault for the explore tests, with its path as a run folder holds it
[[fault]]
patch = "tests/faults/cnt_f_spacing.patch"
build = "make layout-pins_t"
fails = "drc"
