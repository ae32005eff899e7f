# A limits file of a kit that does not exist, for the refusal of fosrail lut and corners.load
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"
cap = "typ"
