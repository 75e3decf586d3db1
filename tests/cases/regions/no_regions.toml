[[group]]
name = "stage_1"
