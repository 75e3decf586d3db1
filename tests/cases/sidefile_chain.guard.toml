[[group]]
name = "chain"
kind = "triplicated"
copies = [["u_*_a"], ["u_0_b", "u_1_b"], ["U_*_C"]]
