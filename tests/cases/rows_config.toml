include = "tests/cases/rows_limits.toml"

[[spec]]
name = "own_row"
figure = "bench.figure"
max = 1
