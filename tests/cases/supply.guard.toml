[rings]
ptap1 = "VSS"
ntap1 = "VDD"
