# not TOML

[[cell]
name = ncl_test_1
m = 2 n = 3
