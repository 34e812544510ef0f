# Corners and grid of sown-ring

library sown_ring
kit ihp-sg13g2

# Index points of the kit's 7 x 7 tables
slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

corner typ_1p20V_25C {process tt vdd 1.20 temp 25}
corner slow_1p08V_125C {process ss vdd 1.08 temp 125}
