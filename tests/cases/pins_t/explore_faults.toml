# pins_t faults for the explore tests, with paths as a run folder holds them
[[fault]]
patch = "tests/faults/cnt_f_spacing.patch"
build = "make layout-pins_t"
fails = "drc"

[[fault]]
patch = "cells/pins_t/tiny_limit.patch"
build = "make layout-pins_t"
fails = "drc"
