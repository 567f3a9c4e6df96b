[[corner]]
name = "tt"
temp = 27
[[corner
name = "slow_hot"
