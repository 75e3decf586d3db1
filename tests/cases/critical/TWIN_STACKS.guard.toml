[[group]]
name = "pair"
kind = "redundant"
copies = [["u_a"], ["u_b"]]
