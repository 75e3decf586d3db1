[rings]
ptap1 = "VSS"
ntap1 = "VSS"

[[group]]
name = "nodes"
kind = "redundant"
copies = [["D1"], ["D2"]]
