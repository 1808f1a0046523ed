# Extraction of a row of vbn cells whose bodies meet only through the well
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125

[[cell]]
name = "body_array"
layout = "body_array.gds"
schematic = "body_array.cdl"
row = false
