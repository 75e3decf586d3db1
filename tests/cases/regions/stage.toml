[[group]]
name = "stage_1"
regions = { a = [10.08, 30.24, 28.08, 45.36], b = [41.28, 80.64, 59.28, 95.76], c = [72.48, 30.24, 90.48, 45.36] }

[[group]]
name = "pair_1"
regions = { a = [10.08, 110.88, 28.08, 126.0], b = [41.28, 110.88, 59.28, 126.0] }
