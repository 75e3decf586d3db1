design = "sep_case"
supplies = ["VDD", "VSS"]
physical = ["TAP", "FILL"]

[ports]
din = "input"
dout = "output"

[instances]
u_a = "HBUF_X2"
u_b = "HBUF_X2"
u_c = "HBUF_X2"
u_v = "HMAJ3_X1"

[nets]
din = ["PIN din", "u_a A", "u_b A", "u_c A"]
dout = ["u_v X", "PIN dout"]
x_a = ["u_a X", "u_v A"]
x_b = ["u_b X", "u_v B"]
x_c = ["u_c X", "u_v C"]
