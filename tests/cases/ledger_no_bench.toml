kind = "analog"

[[corner]]
name = "tt"
