# corners of a kit that does not exist
kit = "nokit"

[[corner]]
name = "tt_1v20_27"
process = "tt"
vdd = 1.2
temp = 27
