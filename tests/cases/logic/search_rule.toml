# Band search rule on whole band tables for every valid (N, k) (design review DR-4).
# Each band reaches half the step to its neighbour plus 2% at 0.40 V and 1.35 V.
kind = "search_rule"
first_hz = [700e6, 730e6, 760e6]
steps = [0.07, 0.1165, 0.13]
extra = 0.02
phases = [0.0, 0.5, 0.999]
