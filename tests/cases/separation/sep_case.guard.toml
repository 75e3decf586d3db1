[[group]]
name = "buffers"
kind = "triplicated"
copies = [["u_a*"], ["u_b*"], ["u_c*"]]
