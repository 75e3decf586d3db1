[rings]
ptap1 = "VSS"
ntap1 = "VDD"

[[group]]
name = "pairs"
kind = "triplicated"
copies = [["N1", "N2"], ["N3", "N4"], ["N5", "Q"]]

[[group]]
name = "first"
kind = "redundant"
copies = [["n1"], ["n3"]]
