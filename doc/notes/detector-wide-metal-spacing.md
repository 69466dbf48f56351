# Detector rail too close to the tail-well tie

In the first cut of the detector layout, the metal1 strip over the tail well's tie and the vdd rail above it, both 0.6 um wide, ran 0.2 um apart over 9 um. M1.e asks for 0.22 um beside metal1 wider than 0.3 um. The kit's KLayout deck passed the cell, because its wide-spacing check shields each wide line by its own edges, and a gap between two wide lines then goes unseen (a two-line test layout showed the same). layout/rules.py, the project's own measure of M1.e, found it. The vdd rail now sits 0.82 um above the tie instead of 0.8 um, and both the kit's deck and layout/rules.py find nothing in the cell.
