[[spec]]
name = "offset"
max = 1.5

[[spec]]
name = "zin"
min = 100
