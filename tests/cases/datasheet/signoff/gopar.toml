include = "signoff/gopar.limits.toml"
name = "gopar"

[[spec]]
name = "lane_votes"
figure = "lane.vote_imbalance"
max = 0.3
unit = "ratio"
about = "schematic: vote imbalance of the lane's edge samples"
