kind = "analog"

[[corner]]
name = "tt"

[[corner]]
name = "ff_hot"
