[rings]
ptap1 = "VSS"
ntap1 = "VSS"

[[group]]
name = "nodes"
kind = "triplicated"
copies = [["D1"], ["D2"], ["D3"]]
