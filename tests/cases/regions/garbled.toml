[[group]]
name = "stage_1"
regions = { a = [10.08, 30.24, 28.08, 45.36], b = [41.28, 80.64, 59.28
