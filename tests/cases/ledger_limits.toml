kind = "analog"

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name = "gain_row"
figure = "gain.error_pct"
max = 1

[[spec]]
name = "supply_row"
figure = "supply.current_ma"
max = 2
corners = ["tt"]
