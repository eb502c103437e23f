# Limits file with a corner cut off in the middle of its process

[[corner]]
name = "tt"
process = "tt
temp = 27
