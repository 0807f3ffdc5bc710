include = "tests/cases/ledger_limits.toml"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "opamp"
deck = "benches/opamp.sp"

[[bench]]
name = "logic"
command = "python3 rtl/tb/run.py"
no_corners = "logic alone"

[[spec]]
name = "logic_row"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[fault]]
patch = "tests/faults/cap_unit.patch"
fails = "spec:gain_row"

[[fault]]
patch = "tests/faults/array_dummy.patch"
fails = "lvs"
