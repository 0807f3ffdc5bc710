include = "tests/cases/ledger_limits.toml"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "logic"
command = "python3 rtl/tb/run.py"
no_corners = "logic alone"
