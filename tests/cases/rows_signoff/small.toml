# A small configuration for the rows generator's test
include = "tests/cases/rows_signoff/small.limits.toml"

[[spec]]
name = "gap"
figure = "gaps.gap_ns"
min = 1
unit = "ns"
at = {temp = [-40, 85]}
